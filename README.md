# llaclk

llaclk is a 2.40 GHz integer-N clock synthesiser IP for the sampling clock of a high-speed ADC, on SKY130 at 1.8 V ±5 % from −40 to 125 °C. A 100 MHz reference is compared with the VCO divided by 24. The VCO is a complementary NMOS/PMOS cross-coupled LC oscillator with a capacitor-filtered PMOS tail, a 5-bit binary MIM bank and nfet varactors biased through poly resistors. A tri-state PFD with a watchdog drives a current-steering charge pump with a unity-gain dummy-branch buffer into a passive third-order filter. TSPC dividers close the loop, and an AC-coupled buffer with a latch-based glitch-free gate drives the ADC clock.

```
 ref_in ──►┌─────┐ up/dn ┌────┐ icp ┌────────┐ vtune ┌──────────────┐ tp/tn ┌──────────┐
           │ PFD ├──────►│ CP ├────►│ filter ├──────►│ vco_core     ├──────►│ outbuf → │─► clk_out
   ┌──────►│     │ hold  └─▲──┘     └───▲────┘       │ + coil       │       │ outgate  │
   │       └──┬──┘         │ibias       │vt_preset   └──▲───────┬───┘       └────▲─────┘
   │          ▼            │            │      band[4:0]│       ▼ tp             │out_en
   │     ┌─────────────────┴────────────┴───────────────┴──┐  ┌──────────┐       │
   │     │ bias (mirror)                                    │  │ div_inbuf│       │
   │     └──────────────────────────────────────────────────┘  └────┬─────┘       │
   │  clk_div (100 MHz)   ┌────────┐  ┌────────┐  ┌────────┐  ┌─────▼──┐          │
   └───────────┬──────────┤ div3   │◄─┤ div2   │◄─┤ div2   │◄─┤ div2   │          │
               ▼          └────────┘  └────────┘  └────────┘  └────────┘          │
        ┌──────────────────────────────────────────────────────────────────────┐  │
        │ logic: sequencer, band search, lock detect, reference monitor, regs  ├──┘
        └──────────────────────────────────────────────────────────────────────┘
```

## 1 Results

Every figure below comes from one whole sign-off run, `signoff run signoff/llaclk.toml` (build/signoff/llaclk/report.json), on the revision that carries this table. Figures marked schematic come from the hand-written transistor netlists with junction areas and the estimated wire loads of cells/levels. No block is drawn yet, so no figure comes from an extracted layout, and the model rows wait for the z-domain model. The table lists every row of the specification, with the worst corner where a row runs at several.

<!-- results -->
| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| tune_low | ≤ 2.35 GHz | 2.285 | ff_cold | schematic | met |
| tune_high | ≥ 2.45 GHz | 2.6113 | ss_hot | schematic | met |
| band_overlap | ≥ 3 steps | 4.066 | ss_hot | schematic | met |
| tank_load | ≤ 50 fF | 26.82 | ff_cold | schematic | met |
| lock_time | ≤ 30 us | none | – | model | pending: the z-domain model and the band-search logic are not built yet |
| bandwidth | ≥ 1.2 and ≤ 3 MHz | none | – | model | pending: the z-domain model is not built yet |
| phase_margin | ≥ 50 deg | none | – | model | pending: the z-domain model is not built yet |
| jitter | ≤ 1.5 ps rms | none | – | model | pending: the z-domain model and the noise estimate are not built yet |
| jitter_stretch | ≤ 1.2 ps rms | none | – | model | stretch, not measured |
| leeson_check | ≤ 6 dB | none | – | model | pending: the impulse-sensitivity estimate and the Leeson budget are not built yet |
| ref_spur | ≤ -42 dBc | none | – | – | pending: the pump bench with mismatch samples is not built yet |
| ref_loss_flag | ≤ 4 edges | none | – | – | pending: the holdover bench and the reference monitor logic are not built yet |
| ref_loss_drift | ≤ 0.5 % | none | – | – | pending: the holdover bench and the reference monitor logic are not built yet |
| gate_pulse | ≥ 40 % of period | 47.85 | ss_hot | schematic | met |
| duty_stretch | ≥ 48 and ≤ 52 % | 48.781 | tt sample 6 | schematic | stretch, met |
| power | ≤ 30 mW | 8.758 | tt | schematic, whole transistor loop | met |
| lock_typical | ≤ 50 ps | 2.85 | tt | schematic, whole transistor loop | met |
| lock_corners | ≤ 50 ps | 5.74 | ff_cold | schematic, whole transistor loop | met |
| model_agreement | ≤ 20 % of step | none | – | – | pending: the z-domain model is not built yet, so the loop bench has nothing to compare |
| logic_bench | ≤ 0 | none | – | – | pending: the control logic and its cocotb bench are not built yet |
| logic_reset | ≤ 0 | none | – | – | pending: the control logic and its Icarus reset test are not built yet |
| flow_violations | ≤ 0 | none | – | – | pending: the control logic and its stock flow script are not built yet |
| flow_setup | ≥ 0 ns | none | – | – | pending: the control logic and its stock flow script are not built yet |
| flow_hold | ≥ 0 ns | none | – | – | pending: the control logic and its stock flow script are not built yet |
| vco_gate_peak | ≤ 1.95 V | 1.8787 | ff_cold | schematic | met |
<!-- end of results -->

The benches print further figures that no row holds. The next table lists them from the same run, per corner.

| figure | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| band code nearest 2.40 GHz at vtune 0.9 V | 16 | 11 | 21 | vco |
| \|Kvco\| at the lock point (MHz/V) | 71.8 | 80.4 | 62.2 | vco |
| vtune input capacitance at 0.4 / 1.4 V (pF) | 1.37 / 2.02 | 1.54 / 2.12 | 1.22 / 1.91 | vco |
| VCO core power at code 16, vtune 0.9 V (mW) | 3.60 | 2.87 | 4.52 | vco |
| output duty cycle, nominal (%) | 50.26 | 49.08 | 51.14 | gate |
| outbuf and outgate supply current into 200 fF (mA) | 2.11 | 2.00 | 2.21 | gate |
| vtune preset from the loop's own lock-point search (V) | 0.908 | 0.875 | 0.903 | loop |
| static phase offset in lock (ps) | 2.64 | −2.37 | 5.57 | loop |
| loop supply power in lock (mW) | 8.76 | 7.42 | 10.34 | loop |

The loop bench measures the VCO at its corner on the loop's own netlist, presets the band code nearest 2.40 GHz and vtune at the voltage that gives 2.40 GHz, releases the dividers, and arms the pump with the reference leading the first feedback edge by 1 ns. It then runs the whole transistor loop for 3 µs with trap integration and 50 steps a VCO cycle. The phase error is the largest reference-to-feedback edge error over the last 20 reference cycles, and the power is the supply power over the same cycles with the output enabled into 200 fF. The lock transient at tt is plotted in doc/plots/lock_tt.png and the tuning curves of every band in doc/plots/tuning.png.

The review of the plan and the cases it found are in doc/design_review.rst, and each design failure met on the way has a short note in doc/notes.

## 2 Sign-off

The project is judged by `signoff`, a sign-off command that is installed on the project's machines and that the project needs. It runs the benches of signoff/llaclk.toml at the typical, slow-hot and fast-cold corners and holds every figure to the specification's rows in signoff/llaclk.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. While a row or part stands in signoff/pending the run ends in SIGNOFF OPEN, and no release is cut.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make test` | makes the Python environment and runs the pytest cases of the measurement code |
| `make signoff` | makes the Python environment and runs `signoff run signoff/llaclk.toml` whole |

`make tables` remakes the gm/ID and inverter delay tables in doc/tables, `make sim BENCH=vco CORNER=tt` runs one bench at one corner, `make plots` draws doc/plots from the last sign-off run, and `make results` writes the table of section 1 from it (tools/results_table.py). CI (.ci/run) installs its system packages, runs `make tables`, `make test` and `make signoff`, and prints signoff/pending.

The whole transistor loop is the longest run. It holds about 350 kit transistors and needs about 5 ms of CPU for each of its 370,000 time points, so on this 8-core machine one corner of the loop bench took 31 to 34 minutes in the last whole sign-off run (27 to 29 minutes for the 3 µs lock run alone, with the other benches running beside it). That is above the 30 minutes a corner beyond which the specification lets a settling run with a behavioural oscillator and dividers, plus ten reference cycles on transistors, serve instead. That pair of runs is not built yet and stands in signoff/pending. The sign-off tool runs the three corners in parallel, so a whole CI run took 53 minutes here.

The configuration plants one circuit fault, tests/faults/bank_switch_small.patch, which draws the bank switch at minimum width and 1.5 µm length so that a set bit adds almost no capacitance. The sign-off tool applies it to a copy and requires row tune_low to fail, and it did in the run behind section 1.

Not run yet: the corner crossings (ss at −40 °C, ff at 125 °C and 1.71 V) on every block's shortest bench. Of them, the bias, the pump and the gate bench ran at the slow cold crossing outside CI and worked, and the bias and pump also ran at the fast hot one. The mismatch samples of duty_stretch run at tt alone, as the row asks.

## 3 Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each leaf block |
| cells/levels/ | level netlists (vco, divider, llaclk_analog) with the estimated wire loads |
| benches/ | the vco, gate and loop benches that `signoff` runs |
| python/llaclk/ | ngspice runner and the measurement code (frequency counter, edge errors) |
| tests/ | pytest cases, hand-written inputs in tests/cases, planted faults in tests/faults |
| tools/ | gm/ID and delay sweeps, plot generators |
| doc/ | design review table, design notes, sizing tables and plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
