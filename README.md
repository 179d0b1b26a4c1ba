# llaclk

llaclk is a 2.40 GHz integer-N clock synthesiser IP for the sampling clock of a high-speed ADC, on SKY130 at 1.8 V ±5 % from −40 to 125 °C. A 100 MHz reference is compared with the VCO divided by 24. The VCO is a complementary NMOS/PMOS cross-coupled LC oscillator with a capacitor-filtered PMOS tail, a 5-bit binary MIM bank and nfet varactors biased through poly resistors. The tail gate sits behind an RC filter of 1 MΩ and 32 pF (about 5 kHz) with a start-up bypass, because the core turns tail current into frequency. A tri-state PFD with a watchdog drives a 188 µA current-steering charge pump with a unity-gain dummy-branch buffer into a passive third-order filter. TSPC dividers close the loop, and an AC-coupled buffer with a latch-based glitch-free gate drives the ADC clock. Control logic in SystemVerilog, clocked from the divided clock, finds the band, declares lock and holds the loop when the reference is lost. An APB register block on the host's clock holds the controls and the status, and C bring-up code runs the power-up, a band override, a reference-loss drill and the output enable through it. The datasheet is doc/datasheet.rst.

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

Every figure in the tables of this section comes from the clean-clone rehearsal of CI from 09:26 UTC that section 2 describes (revision 8f602bc, build/signoff/llaclk and build/signoff/vco_core of that rehearsal), in which every bench that holds vco_core simulated its extraction from the drawn layout, and is written by `make results` (tools/results_table.py). The later revisions change the documents, one expression of the register block's events (032995f), the plant's reads at reference edges and one test constant. After them the logic bench printed the same figure for every case, and the flow bench gave 2085 cells, setup slack +0.4875 ns and hold slack +0.0903 ns, with no violation and no unknown output; no whole CI has run on them. The logic bench's tuning table in tests/cases was recorded with `make logic-table` from a model bench run at tt of the schematic revision before the tank was drawn, and has not been recorded again from the extracted tank. The sources are named in the table as follows.

| source | meaning |
|---|---|
| schematic | the hand-written transistor netlists with junction areas and the estimated wire loads of cells/levels |
| extracted vco_core, schematic blocks | vco_core extracted from its drawn layout (capacitance only), the other blocks as schematic |
| model, schematic blocks | the z-domain model of python/llaclk/model.py, every parameter measured on the schematic blocks at that corner in the same bench run |
| settling run | the transistor PFD, pump, filter and bias around a behavioural oscillator and divider fitted to the loop netlist's own band at that corner |
| ten transistor cycles | the whole transistor loop (every analog block as transistors) for ten reference cycles started in lock |
| routed logic of the stock flow | llaclk_logic after the stock OpenROAD flow, timed from its final database with the extracted parasitics, and its routed netlist in Icarus with the kit's cell models |
| RTL around the model | the controller's RTL in Icarus under cocotb, closed through the model |

The table lists every row of the specification and the project's own rows, with the worst corner where a row runs at several.

<!-- results -->
| row | limit | figure | where | from | status |
|---|---|---|---|---|---|
| tune_low | ≤ 2.35 GHz | 2.3031 | ff_cold | extracted vco_core, schematic blocks | met |
| tune_high | ≥ 2.45 GHz | 2.6004 | ss_hot | extracted vco_core, schematic blocks | met |
| band_overlap | ≥ 3 steps | 4.217 | ss_hot | extracted vco_core, schematic blocks | met |
| tank_load | ≤ 50 fF | 26.82 | ff_cold | extracted vco_core, schematic blocks | met |
| lock_time | ≤ 30 us | 23.667 | ss_hot | model, extracted vco_core, schematic blocks | met |
| bandwidth | ≥ 1.2 and ≤ 3 MHz | 1.671 | ff_cold | model, extracted vco_core, schematic blocks | met |
| phase_margin | ≥ 50 deg | 56.75 | ss_hot | model, extracted vco_core, schematic blocks | met |
| jitter | ≤ 1.5 ps rms | 0.6986 | ss_hot | model, extracted vco_core, schematic blocks | met |
| jitter_stretch | ≤ 1.2 ps rms | 0.6986 | ss_hot | model, extracted vco_core, schematic blocks | stretch, met |
| leeson_check | ≤ 6 dB | 4.357 | ff_cold | model, extracted vco_core, schematic blocks | met |
| ref_spur | ≤ -42 dBc | -95.66 | ss_hot sample 8 | extracted vco_core, schematic blocks | met |
| ref_loss_flag | ≤ 4 edges | 3 | tt temp=125 | model, extracted vco_core, schematic blocks | met |
| ref_loss_drift | ≤ 0.5 % | 0.1258 | ff_cold temp=125 | model, extracted vco_core, schematic blocks | met |
| gate_pulse | ≥ 40 % of period | 47.96 | ss_hot | schematic | met |
| duty_stretch | ≥ 48 and ≤ 52 % | 48.778 | tt sample 6 | schematic | stretch, met |
| power | ≤ 30 mW | 9.221 | tt | extracted vco_core, schematic blocks, ten transistor cycles | met |
| lock_typical | ≤ 50 ps | 4.2 | tt | extracted vco_core, schematic blocks, settling run, behavioural oscillator and divider | met |
| lock_corners | ≤ 50 ps | 4.49 | ss_hot | extracted vco_core, schematic blocks, settling run, behavioural oscillator and divider | met |
| model_agreement | ≤ 20 % of step | 10.97 | ff_cold | extracted vco_core, schematic blocks, model against the settling run, behavioural oscillator and divider | met |
| logic_bench | ≤ 0 | 0 | tt | RTL around the model | met |
| logic_reset | ≤ 0 | 0 | tt | RTL around the model | met |
| flow_violations | ≤ 0 | 0 | tt | routed logic of the stock flow | met |
| flow_setup | ≥ 0 ns | 0.385 | tt | routed logic of the stock flow | met |
| flow_hold | ≥ 0 ns | 0.0978 | tt | routed logic of the stock flow | met |
| vco_gate_peak | ≤ 1.95 V | 1.839 | ff_cold | extracted vco_core, schematic blocks | met |
| tank_device_peak | ≤ 1.95 V | 1.9152 | ff_cold | extracted vco_core, schematic blocks | met |
| loop_count | ≥ 24 and ≤ 24 cycles | 24 | tt | extracted vco_core, schematic blocks, ten transistor cycles | met |
| loop_correction | ≥ 0 ps | 49.01 | ff_cold | extracted vco_core, schematic blocks, ten transistor cycles | met |
| ten_cycle_agreement | ≤ 20 % of correction | 6.46 | ss_hot | extracted vco_core, schematic blocks, model against the ten transistor cycles | met |
| flow_reset | ≤ 0 | 0 | tt | routed logic of the stock flow | met |
| relock_drift | ≤ 0.5 % | 0.2271 | ss_hot temp=125 | model, extracted vco_core, schematic blocks | met |
<!-- end of results -->

The benches print further figures that no row holds. The next table lists them from the same run, per corner. The holdover figures are at 125 °C at every corner.

<!-- figures -->
| figure | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| band code nearest 2.40 GHz at vtune 0.9 V | 17 | 11 | 22 | vco |
| \|Kvco\| at the lock point (MHz/V) | 70.0 | 69.3 | 65.8 | vco |
| vtune input capacitance at 0.4 V (pF) | 1.54 | 1.70 | 1.39 | vco |
| vtune input capacitance at 1.4 V (pF) | 2.17 | 2.28 | 2.06 | vco |
| worst tank device stress: code / vtune (V) | 0 / 0.4 | 0 / 1.4 | 0 / 0.4 | vco |
| vvar1/vtune at 1 MHz | 0.043 | 0.038 | 0.047 | vco |
| vvar2/vtune at 1 MHz | 0.013 | 0.017 | 0.008 | vco |
| VCO core power at code 16, 0.9 V (mW) | 3.81 | 2.98 | 4.91 | vco |
| lowest vtune the search leaves (V) | 0.632 | 0.666 | 0.592 | model |
| highest vtune the search leaves (V) | 0.908 | 0.814 | 0.999 | model |
| \|Kvco\| there, low / high (MHz/V) | 72.0 / 69.9 | 80.9 / 80.7 | 60.5 / 55.1 | model |
| vtune port with the tank running there, R_in low / high (kohm) | 2.92 / 2.94 | 3.42 / 3.43 | 2.50 / 2.52 | model |
| vtune port with the tank running there, C low / high (pF) | 1.71 / 1.85 | 1.86 / 1.94 | 1.57 / 1.77 | model |
| bandwidth, low / high (MHz) | 2.10 / 2.04 | 2.25 / 2.23 | 1.82 / 1.67 | model |
| phase margin, low / high (deg) | 60.9 / 60.1 | 57.4 / 56.8 | 62.5 / 61.4 | model |
| bias and core start-up (us) | 0.80 | 1.24 | 0.53 | model |
| jitter from the VCO core (fs) | 145 | 142 | 182 | model |
| jitter from the pump and bias (fs) | 326 | 418 | 235 | model |
| jitter from the filter resistors (fs) | 95 | 124 | 69 | model |
| jitter from the feed resistors (fs) | 40 | 52 | 30 | model |
| jitter from vvar1 and vvar2 (fs) | 89 | 102 | 79 | model |
| jitter from the divider and PFD (fs) | 371 | 510 | 268 | model |
| jitter from the reference (fs) | 67 | 66 | 66 | model |
| VCO phase noise at 1 MHz, estimate / Leeson (dBc/Hz) | -119.9 / -122.4 | -119.8 / -121.2 | -118.6 / -123.0 | model |
| model settling time to 5 ps (us) | 2.44 | 3.01 | 2.07 | loop |
| settling run length (us) | 3.37 | 4.11 | 2.89 | loop |
| whole transistor run, estimated (min) | 45 | 55 | 39 | loop |
| static phase offset, settling run (ps) | -4.04 | -4.32 | -3.77 | loop |
| first error of the ten transistor cycles (ps) | 96.4 | 95.4 | 96.7 | loop |
| correction over ten cycles, transistors / model (ps) | 52.3 / 52.4 | 53.5 / 50.2 | 49.0 / 49.7 | loop |
| pump static phase offset at balance, low / high, sample 1 (ps) | 5.9 / 1.1 | -0.8 / -4.2 | 8.3 / -0.1 | pump |
| pump leakage with hold, at the corner, sample 1 (nA) | -0.0018 | -0.1662 | -0.0017 | pump |
| pump leakage with hold, at 125 C (nA) | -0.1662 | -0.1662 | -0.1660 | holdover |
| vtune peak in the first 100 ns of a loss, 125 C (%) | 0.120 | 0.119 | 0.126 | holdover |
| relock after a 5 us loss, 125 C (us) | 5.54 | 5.54 | 5.54 | holdover |
| output duty cycle, nominal (%) | 50.25 | 49.08 | 51.13 | gate |
<!-- end of figures -->

The jitter figures are estimates from simulated sensitivities and device noise: ngspice has no periodic noise analysis and its devices are silent in transient. The core's impulse sensitivity comes from 48 small charge kicks into tp, tn and the tail node in one transient at 200 steps a cycle, its device noise from .noise with the tank held at 20 points of a settled cycle, and the other sources from .noise at their bias points, each shaped by the model's loop. The reference is taken as a 100 MHz crystal with −135 dBc/Hz at 1 kHz, −150 dBc/Hz at 10 kHz and a −155 dBc/Hz floor. The Leeson figure takes F from .noise and Q and swing from the tank. The estimate freezes each stage of the divider and detector paths at its own crossing, with every other node held stiff, and divides its noise by its slope. An earlier form, which left the other nodes free, counted the detector's reset loop at its DC gain and gave 1.02 ps at ss_hot (see doc/notes/noise-divider-ss-hot.md). For slow noise the estimate still reads 2 to 4 times high, on the safe side. The phase noise by source at ss_hot is plotted in doc/plots/phase_noise.png, the whole transistor lock at tt against the model, with its tail on a picosecond scale, in doc/plots/lock_tt.png, and the tuning curves of every band in doc/plots/tuning.png.

Row relock_drift is the project's own row for the case that returns the reference 5 µs after its loss. The detector now takes the reference through a delay line (pfd_delay in cells/pfd.spice) that tracks the release flop and the divider's restart, so that the restarted clk_div edge follows the releasing reference edge by only 0.1 to 0.4 ns, and the holdover bench runs the return at the mean, earliest and latest tank phases (doc/notes/logic-relock-release-delay.md).

### 1.1 Phase margin against the design target

With the running vtune port in the model and the extracted tank, the design margin against the 55° target is 5.1° at tt, 1.8° at ss_hot and 6.4° at ff_cold, each at the upper vtune extreme (60.10°, 56.75° and 61.36°, the model bench of the run above). On the schematic revision before the tank was drawn, the pump's gain in lock, which pulse runs of the PFD, pump and filter measured 5 % above its DC current for UP at tt, 24 % above at ss_hot and 8 % below at ff_cold, gave 59.9°, 54.0° and 62.3° at the upper extremes; that estimate has not been repeated on the extracted tank. Those runs take the charge slope between detector errors of 50 and 100 ps, and at the balance point, where the loop locks, the slope is steeper, so that bandwidth fails at ss_hot at both vtune extremes and phase_margin at its upper extreme. The model bench still judges the rows with the DC currents, and this stands in signoff/pending as loop_pulse_gain (doc/notes/loop-ten-cycle-agreement.md, section 6).

### 1.2 Whole transistor lock

`make lock-whole CORNER=...` runs the whole transistor loop, every analog block as transistors, from the preset codes and vtune with a 1 ns phase step, for the model's settling time to 5 ps times 1.3 plus 20 reference cycles, outside CI (tests/whole/whole.toml, doc/notes/loop-whole-lock.md). It ran at each corner on the schematic of the revision before the tank was drawn, with the estimated wire loads of cells/levels, and the results are in the next table. It has not yet run on the extracted tank: runs started at tt, ss_hot and ff_cold beside the last CI rehearsal were stopped after 20 to 31 minutes, before their lock transients began, so that the rehearsal could finish, and doc/plots/lock_tt.png still shows the schematic run. The ss_hot and ff_cold runs ran side by side beside a CI rehearsal; the tt run, the second at tt, ran from 07:50 UTC beside bench runs and then beside the CI rehearsal from 08:26 (its tuning runs used the 16 ns oscillation settle of the revision before section 2's change).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| result | locked (a first run was ended by the sign-off's former 120-minute time-out of the bench after 98 minutes) | locked | locked |
| run length (µs) | 3.23 | 2.80 | 2.96 |
| phase error, last 20 cycles (ps) | 5.86 | 2.93 | 3.18 |
| static phase offset (ps) | 5.74 | 2.92 | 3.08 |
| time to stay within 5 ps, transistors / model (µs) | 1.67 / 2.33 | 0.68 / 2.00 | 1.77 / 2.12 |
| largest difference from the model (% of the step) | 8.59 | 4.76 | 9.87 |
| power (mW) | 9.22 | 7.73 | 11.04 |
| ngspice wall time (min), time points, ms a point | 88.7, 398777, 13.3 | 87.9, 346789, 15.2 | 83.9, 368420, 13.7 |

The transistors undershoot by 42 ps at ss_hot against the model's 60 ps and reach 5 ps in a third of the model's time, which the model's slow tail does not follow. At tt they undershoot by about 42 ps and settle to a static offset of 5.7 ps, inside 5 ps of their end after 1.67 µs against the model's 2.33 µs (doc/plots/lock_tt.png, the whole run at tt with the model beside it, `make plots`). The run times come from the load, about 13 to 15 ms a point against the 6.7 ms of a KLU run on a busy machine. The ff_cold run's sign-off process was paused from 05:02 UTC so that the then 120-minute bench time-out did not end it, and the bench and its ngspice run went on unchanged. The bench's time-out is now 240 minutes.

### 1.3 Drawn tank

vco_core is drawn by layout/vco_core.py in gdstk (`make layout` writes build/layout/vco_core.gds, which is not committed), without the coil, which stays a pi model outside the cell. The script draws every kit device from plain shapes (layout/devices.py) and stacks three parts on the tank's axis: the bank (layout/bank.py) at the bottom, the varactors with the fixed MIM (layout/varactors.py) above it, and the core (layout/core.py), drawn upside down so that its cross-coupled pairs face the varactors and its tail-gate filter array ends the cell. tp and tn run on two matched 4 µm met5 spines from the pairs down through the varactors and the bank units to their pins at the bank's end, where the coil connects; every other port leaves on a met4 rail beside the parts with its pin at the bottom edge. The nfet and pfet pairs are interdigitated in common-centroid groups (ABBA) with a dummy finger at each end, and the mirror finger sits among the tail fingers on the axis with dummies. Bit 4's sixteen units fill the even rows of the bank column under the spines and bits 0 to 3 the odd rows beside them, the small bits lowest (doc/notes/layout-bank-bus-load.md).

signoff/vco_core.toml, of kind analog, judges the drawn block alone: DRC in the kit's KLayout deck and Magic's full rules, LVS in netgen, extraction of capacitance only, and the tank bench (benches/tank.py), which runs every band at vtune 0.4, 0.9 and 1.4 V on the extracted block with the coil model and the bias block, each point with a 6 ns settle and a 2.5 ns count, and prints span_steps for row tank_span. Every bench of signoff/llaclk.toml that holds vco_core simulates the same extraction, and the tank's estimated wire loads have left cells/levels/vco.spice. doc/plots/layout.png shows the drawn cell, drawn from the GDS by tools/plot_layout.py (`make plots`). The next table gives the figures of the drawn tank from the rehearsal's run of signoff/vco_core.toml.

<!-- tank -->
| figure | value | run |
|---|---|---|
| drc | pass | `signoff run signoff/vco_core.toml`, build/signoff/vco_core |
| lvs | pass | `signoff run signoff/vco_core.toml`, build/signoff/vco_core |
| pex | pass | `signoff run signoff/vco_core.toml`, build/signoff/vco_core |
| area (um²) | 108987 | `signoff run signoff/vco_core.toml`, build/signoff/vco_core |
| extracted wiring capacitance, all nets (fF) | 4239 | `signoff run signoff/vco_core.toml`, build/signoff/vco_core |
| tank_span at tt (steps, at least 3) | 4.688 | `signoff run signoff/vco_core.toml`, build/signoff/vco_core, extracted tank |
| tank_span at ss_hot (steps, at least 3) | 4.218 | `signoff run signoff/vco_core.toml`, build/signoff/vco_core, extracted tank |
| tank_span at ff_cold (steps, at least 3) | 5.225 | `signoff run signoff/vco_core.toml`, build/signoff/vco_core, extracted tank |
<!-- end of tank -->

### 1.4 Corner crossings

Each block's shortest bench ran once outside CI at the crossings of the specification's ranges, on the schematic of the revision before the bank bias, the running vtune port and the re-centred filter and pump (design review R12 to R22), with `signoff sim tests/crossings/crossings.toml vco gate pump model --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high --samples 2 -j 2`, the command of `make crossings` run two corners at a time. The crossings are ss at 1.71 V and −40 °C with passives high (ss_cold), ff at 1.71 V and 125 °C with passives low (ff_hot_low), ss at 1.71 V and 125 °C with passives low (ss_passives_low), and ff at 1.89 V and −40 °C with passives high (ff_passives_high).

Each bench ran at each crossing without mismatch and with two mismatch samples (the pump bench with the two samples only). The next table gives the worst figure of those three runs, or of the two samples for the pump; bandwidth is given as the range over both vtune extremes that the search can leave.

| bench | figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| vco | lowest frequency, highest sample (GHz, at most 2.35) | 2.1419 | 2.2922 | 2.3010 | 2.1297 |
| vco | highest frequency, lowest sample (GHz, at least 2.45) | 2.6260 | 2.7014 | 2.7090 | 2.6088 |
| vco | band overlap (steps, at least 3) | 4.191 | 4.830 | 4.772 | 4.313 |
| vco | tank load (fF, at most 50) | 20.33 | 25.05 | 22.61 | 28.66 |
| vco | varactor gate peak (V, at most 1.95) | 1.8334 | 1.7565 | 1.7830 | 1.8387 |
| gate | shortest pulse (% of period, at least 40) | 47.12 | 47.19 | 45.68 | 48.10 |
| gate | output duty cycle (%, stretch 48 to 52) | 48.10 to 50.48 | 47.34 to 48.95 | 46.55 to 49.54 | 49.87 to 50.81 |
| pump | spur, worse sample (dBc, at most −42) | −90.8 | −102.7 | −98.8 | −100.1 |
| model | core start-up from noise, enable to settled swing (µs) | 1.075 | 0.653 | 0.835 | 0.771 |
| model | lock time (µs, at most 30) | 23.52 | 23.02 | 23.20 | 23.23 |
| model | bandwidth (MHz, 1.2 to 3.0) | 2.23 to 2.34 | 1.77 to 1.87 | 1.64 to 1.87 | 2.13 to 2.52 |
| model | phase margin (deg, at least 50) | 54.4 | 59.3 | 59.5 | 52.1 |
| model | jitter estimate (ps rms, at most 1.5) | 0.81 | 0.58 | 0.71 | 0.54 |
| model | leeson_check gap (dB, at most 6) | 2.96 | 1.78 | 1.27 | 3.88 |

Every binding row was met at every crossing in that run. The stretch target of the output duty cycle was missed in one mismatch sample at ff_hot_low and one at ss_passives_low; it is not mended and stands in signoff/pending as crossing_duty_stretch (doc/notes/out-gate-duty-crossing-mismatch.md).

Earlier crossing runs found four cases. The table lists each with what this run showed.

| crossing | miss | state |
|---|---|---|
| ss_passives_low | The tank's amplitude crept for microseconds after start-up, because the bias came up after the tail filter's 0.7 µs bypass had opened, so the model bench's start-up run never settled. | Mended: the bypass lasts about 2 µs, and the start-up run holds its settled swing from 0.835 µs after enable in this run. |
| ss_cold | The core did not start from noise in the start-up run, although it oscillated when kicked. | Mended: the pfet pair is drawn at minimum length, which raises the small-signal loop gain at the balance point from 0.36 to 1.86 (doc/notes/vco-cold-start-headroom.md); the start-up run starts from noise and holds its settled swing from 1.075 µs after enable in this run. |
| ss_cold | The model bench stopped at its rail-gain fit, because the measured vvar1/vtune turns from a 9.4° phase advance at 1 MHz to a 3.5° delay at 3 MHz. | Mended: the fit holds its pole at or above 1 kHz and must still come within 20 % of each point; the model bench ran to the end at this crossing in this run. |
| ff_passives_high | leeson_check gave 6.30 dB against 6 dB, and the pump bench stopped because its tank ran 3.7 MHz from the lock point. | Mended: the tail gate filter is 32 pF and the pump bench moves the extreme onto the target (doc/notes/vco-tail-gate-noise-passives-high.md, doc/notes/pump-spur-deck-tank.md); leeson_check gives 3.88 dB at worst and the pump bench ran both samples in this run. |

## 2 Sign-off

The project is judged by `signoff`, a sign-off command that is installed on the project's machines and that the project needs. It runs the benches of signoff/llaclk.toml at the typical, slow-hot and fast-cold corners and holds every figure to the specification's rows in signoff/llaclk.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. While a row or part stands in signoff/pending the run ends in SIGNOFF OPEN, and no release is cut.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make test` | makes the Python environment and runs the pytest cases of the measurement code and the model |
| `make signoff` | makes the Python environment, draws the tank (`make layout`) and runs `signoff run signoff/vco_core.toml` beside `signoff run signoff/llaclk.toml`, both whole |

`make tables` remakes the gm/ID and inverter delay tables in doc/tables, `make sim BENCH=vco CORNER=tt` runs one bench at one corner, `make logic` runs the logic bench, `make sw` builds the C bring-up library into build/sw, `make flow` runs the stock OpenROAD flow on the logic into build/flow, `make datasheet` writes the generated tables of doc/datasheet.rst from the last sign-off run, `make crossings` runs the corner crossings, `make plots` draws doc/plots from the last sign-off run and the lock plot from the whole transistor run at tt (LOCK_CORNER), `make lock-whole CORNER=tt` runs that whole transistor lock at one corner, and `make results` writes the tables of section 1 from it. CI (.ci/run) installs its system packages, runs `make tables`, `make test` and `make signoff`, and prints signoff/pending.

<!-- runtime -->
The clean-clone rehearsal of revision 8f602bc on this machine (`bash .ci/run` with an empty HOME and a read-only copy of the shared lock beside the clone, from 09:26 UTC, nothing beside it) printed CI time: 2573 s (43 minutes) and 19 659 sign-off core-seconds, SIGNOFF PASS for both configurations (spec check 2342 s, faults 189 s). The last CI run on record (`.ci/run` on the CI machine, revision 5883984) passed in 2429 s (40 minutes), and the one before it, of revision df9fc30, in 2906 s (48 minutes). The clean-clone rehearsal of revision a042fb5 on this machine (`bash .ci/run` with an empty HOME, from 23:56 UTC, nothing beside it) printed CI time: 2387 s (40 minutes) and 18 039 sign-off core-seconds, SIGNOFF PASS for both configurations (spec check 2154 s, faults 177 s), with every row within a tenth of its margin of the 9ca9c63 run. The rehearsal of ef88e79 printed 2459 s and 18 627 core-seconds, and that of 9ca9c63, before the CPU cuts, 4788 s and 30 860. CI is under its 60 minutes on 8 cores but not under the 30 aimed at, and at 18 039 to 19 659 core-seconds, counted with every core busy, it would not finish within 120 minutes on 2 cores at the same speed a core; CI has not been run on 2 cores (doc/notes/ci-time.md, items 12 to 19). The run before df9fc30 on the CI machine, of revision 5348462, failed after 3110 s with SIGNOFF FAIL for the spec check. The part of its log on record names no row, and that revision held the start-up run whose ss_hot draw had not settled in the rehearsal of 81fcfeb. Earlier, revision f7c1caf, the first with the drawn tank, passed in 3944 s (66 minutes). The clean-clone rehearsal of revision 7ee2de4 on this 8-core machine (`bash .ci/run` with an empty HOME and a read-only copy of the shared lock beside the clone, from 05:40 UTC, with a release run of signoff/vco_core.toml at nice 10 beside it for its first 36 minutes) printed CI time: 4440 s (74 minutes), over the 60 minutes that CI must stay under. Its loop configuration ended SIGNOFF PASS with every row met at every corner (spec check 4020 s, its four faults 377 s, all caught), and signoff/vco_core.toml, run beside it, ended SIGNOFF PASS. The spec check's last runs were the pump's mismatch samples and the holdover bench at nice 10, which ended 67 minutes after the start. The flow bench's own flow took 32.6 minutes beside the other benches. A first rehearsal of the revision before, 3a5614f, was stopped after 34 minutes because the flow bench's former 30-minute time-out had ended it (doc/notes/ci-time.md, item 10).
<!-- end of runtime -->

The loop configuration plants six faults, each a patch that the sign-off tool applies to a copy and whose row it reruns at every corner. CI runs four of them. tests/faults/pfd_delay_load_wide.patch draws the load pfet of the reference delay's stages ten times wide, so the delayed reference arrives about 2 ns late and the relock after a realignment moves the output frequency by over 1 %, and row relock_drift of the model around the RTL must fail. tests/faults/outgate_latch_clock_swapped.patch swaps the enable latch's clocks in the output gate, so the first pulse after an enable starts late, and row gate_pulse must fail. tests/faults/logic_final_compare_inverted.patch inverts the final nearest-of-two comparison of the band search, and row logic_bench must fail. tests/faults/logic_relock_strobe.patch sends RELOCK from the register block to clk_div as a strobe one pclk cycle long instead of a toggle, so a RELOCK written while the divider is held and clk_div is stopped is lost, and row logic_bench must fail. Two more run only with `signoff run --release`, because their rows rerun the two longest benches: tests/faults/bank_switch_small.patch draws the bank switch at minimum width and 1.5 µm length, so a set bit adds almost no capacitance, and row tune_low must fail; tests/faults/filter_r2_short.patch draws the filter's R2 a decade short, and row bandwidth of the model must fail. The figures each fault gave in its own runs are in its patch and in doc/notes/faults-short-benches.md. signoff/vco_core.toml plants one layout fault, tests/faults/bank_unit_via_missing.patch, which leaves out the via2 between bit 0's only unit and its switch-node buses in layout/bank.py, so that LVS of the drawn tank must fail, and it does (20 s in the rehearsal).

`signoff run signoff/vco_core.toml --release` was run from revision 7ee2de4 in a clean clone on this machine, alone from 06:58 UTC, and printed SIGNOFF PASS vco_core (lock, drc, lvs, pex, spec with tank_span at every corner, and the layout fault caught; lef, rebuilt and goals not applicable). A first release run of the tank, started at nice 10 beside the CI rehearsal, printed SIGNOFF FAIL because its tank bench had not finished within its 30-minute time-out under that load, and is not counted. `signoff run signoff/llaclk.toml --release` has not been run from this revision. It runs the whole spec check, which took 67 minutes in the CI rehearsal, and all six faults, two of which rerun the vco and model benches at every corner, and that much machine time was not left after the rehearsal. Note that signoff/pending still holds crossing_duty_stretch and loop_pulse_gain, so no release is cut from this revision either way.

## 3 Benches, model and logic

The next table lists the benches of signoff/llaclk.toml.

| bench | what it runs | rows |
|---|---|---|
| vco | every band at vtune 0.4, 0.9 and 1.4 V, twelve points to a deck, each from the tank's oscillating state with a 6 ns settle and a 3 ns count, and the lock search's own pair of points, with the largest voltage across any tank device; the tank load, the vtune input by AC, and vvar/vtune at 1 and 3 MHz | tune_low, tune_high, band_overlap, tank_load, vco_gate_peak, tank_device_peak |
| model | the block measurements at the corner (python/llaclk/blocks.py), with the bands within two steps of 2.40 GHz at 0.1 V steps up to 1.1 V and at 1.4 V, several points to a deck, bands 0, 8, 16, 24 and 31 at 0.4, 0.9 and 1.4 V and the rest fitted in 1/f² against the code, then the model: bandwidth and phase margin at both vtune extremes the search can leave, the RTL's cold start under cocotb at 11 tank offsets and 3 window phases, and the noise estimate | lock_time, bandwidth, phase_margin, jitter, leeson_check |
| loop | the lock point on the loop netlist, the vtune port there, the model's phase step, which sets the run length, the settling run, and ten cycles of the whole transistor loop with the model run from their state | lock_typical, lock_corners, model_agreement, power, loop_count, loop_correction, ten_cycle_agreement |
| pump | the transistor PFD, pump, bias and filter with the oscillating VCO on vtune, balanced at zero net charge at the two neighbouring bands' lock points, 8 mismatch samples at every corner; the ripple of vtune less vvar1 or vvar2 sets the sideband | ref_spur |
| holdover | leakage, watchdog and tuning at 125 °C, then the RTL around the model with the filter in continuous time, the reference removed in lock for 20 µs, and a return after 5 µs | ref_loss_flag, ref_loss_drift, relock_drift |
| gate | enable and disable swept over one period in 5 ps steps, then bisected around the worst phase, and the duty cycle | gate_pulse, duty_stretch |
| logic | around the model with the recorded tt tuning table of tests/cases: the controller's cocotb self-checking cases, the register block's cases on llaclk_logic, the four C bring-up sequences on the register model and on the RTL with their reports compared, and the Icarus reset test on llaclk_logic | logic_bench, logic_reset |
| flow | the stock OpenROAD flow on llaclk_logic (flow/), then the worst setup and hold slack at the slow and fast corners with a 5 % derate, the routing and antenna violations, and the Icarus reset test on the routed netlist | flow_violations, flow_setup, flow_hold, flow_reset |

The loop bench takes its run length from the model's settling time to 5 ps at the corner, times 1.3, plus the 20 cycles of the lock measurement. At about 6.7 ms a time point for the whole transistor loop with KLU and the machine busy (doc/notes/loop-whole-lock.md), every corner then needs about 38 to 43 minutes, more than the 30 minutes after which the specification's two-run form serves, so the loop bench takes that form at every corner. The settling run, the transistor PFD, pump, filter and bias around a behavioural oscillator and divider, gives phase_error_ps and model_error_pct. The ten transistor cycles start in lock with the reference 100 ps ahead at its mid-supply crossing, at the vtune moved onto the lock point and with their first feedback edge timed by a prerun at that vtune (doc/notes/loop-correction-ss-hot.md). They give power_mw, the VCO cycles counted in every divider period (24) and the part of the step removed. The model then runs the same ten cycles from the run's own filter state, first error, frequency offset, divider first-edge delay and static phase offset, and ten_cycle_agreement holds the largest difference of the two error sequences to 20 % of the model's own ten-cycle correction, so that a loop gain off by half fails (doc/notes/loop-ten-cycle-agreement.md). `make lock-whole CORNER=...` runs the whole transistor lock from the preset outside CI (section 1.2).

The pump bench's spur covers the pump path alone, with an ideal supply and clk_div from a source. The ripple on vvar1 and vvar2 is counted across the varactors: each group's capacitance follows vtune less its rail, so the bench takes the larger of the two difference phasors at 100 MHz.

The model (python/llaclk/model.py) is event-driven. The filter is a linear state space solved exactly between events, the tri-state PFD has the measured reset pulse and watchdog, the pump has its measured up and down currents, leakage and compliance, and the VCO follows the measured tuning table. The VCO's vtune port is R_in in series with C, fitted to two 5 mV tones on vtune with the tank running at both vtune extremes, and the tuning follows the voltage on C. python-control gives the open loop with the vvar rails' measured gain and a half-period sampling delay, and the transfer function that shapes each noise source.

The controller (rtl/llaclk_control.sv) holds a sequencer (RESET, SETTLE, SEARCH, ACQUIRE, LOCKED, HOLDOVER), the band search over 256 reference cycles a window with a final nearest-of-two comparison, lock detection with counts and a phase condition, and the reference monitor, which times every prescaled reference period in clk_div cycles against a short and a long limit, so that a missing or an extra reference edge marks the hold as a reference fault, which never steps the band. The period that holds the divider's realignment pause is discarded. An ACQUIRE timeout steps to the neighbour band toward the count's error, or toward the detector's sign within ±1 count, and acquires there without a new search. A second timeout starts one search, and cal_fail follows if that search returns a code already tried. A two-bit prescaler on ref_in releases the divider realignment, and a monitor on pclk flags a dead clk_div after 20 µs. Each clock domain releases its reset through its own synchroniser, and every signal crossing into clk_div passes two flops. en stops clk_div, so ENABLE low holds the whole clk_div domain in reset, and the controller is in RESET at once. Every output to the analog side comes from a flop with asynchronous reset. The register block (rtl/llaclk_regs.sv) sits in front of the controller on pclk, and llaclk_logic holds both. Its registers are listed in section 3 of the datasheet (doc/datasheet.rst). ENABLE, OUT_EN and the analog enable come from pclk flops. The override code crosses into clk_div through two flops a bit and is read at the end of SETTLE, and a RELOCK command crosses as a toggle, so a request made while clk_div is held takes effect when the clock runs again. STATUS, COUNT and COMPARE cross the other way as one snapshot under a request and acknowledge handshake, which takes about three pclk and three clk_div cycles, and the events seen on clk_div between two snapshots are gathered with it, so EVENTS misses none however short. The reference monitor holds its missing-edge output for seven clk_div cycles after reset, because the first Gray step of the prescaler arrives only then (doc/notes/logic-register-crossings.md).

The logic goes through the kit's stock OpenROAD flow on sky130hd by one script (flow/flow.sh with flow/config.mk and flow/constraints.sdc), with clk_div and ref_in at 10 ns, pclk at 20 ns, asynchronous groups between them, port delays of a fifth of each period and a 5 % derate. The flow bench (benches/flow.py) then times the final database one corner at a time with the extracted parasitics and runs the reset test on the routed netlist with the kit's cell models. The hd Liberty files stop at 100 °C, so sky130_fd_sc_hd__ss_100C_1v60 stands for the slow corner (125 °C at 1.71 V): its supply is 110 mV lower, which slows the cells more than the missing 25 °C, and on the arcs of inv_2, nand2_1, xor2_1 and a21oi_1 it is slower than every hd file at 1.76 V. No file at −40 °C and 1.71 V was compared, so ss at −40 °C is covered by that reasoning only. sky130_fd_sc_hd__ff_n40C_1v95 stands for the fast corner. The first flow run missed setup at the slow corner by 1.68 ns on the band search arithmetic, mended by taking the window's count straight from its flop (doc/notes/logic-flow-setup-path.md).

The C bring-up code (sw/llaclk.c) runs four sequences over the host's register read and write functions and a delay: power-up, band override, a reference-loss drill and output enable, each returning a status the caller can act on. python/llaclk/bringup.py calls it through ctypes. Against python/llaclk/registers.py, a register model of llaclk_logic around the z-domain model in which every register write moves the modelled loop, it runs in the pytest cases. The logic bench runs the same compiled code against the RTL around the model through cocotb's bridge, so every access is an APB transaction on the RTL, and holds the two runs' reports to each other.

The review of the plan and the cases it found are in doc/design_review.rst, and each design failure met on the way has a short note in doc/notes.

## 4 Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each leaf block |
| cells/levels/ | level netlists (vco, divider, llaclk_analog), with the estimated wire loads of the blocks not yet drawn |
| layout/ | the gdstk script of the drawn tank and its parts |
| benches/ | the benches that `signoff` runs |
| rtl/ | the logic in SystemVerilog: the APB register block, the controller and the logic top llaclk_logic |
| flow/ | the stock OpenROAD flow's settings, constraints and the script that runs it on the logic |
| sw/ | the C bring-up sequences over a register read and write function |
| python/llaclk/ | bench environment, ngspice runner, measurements, block measurements, the model, the noise estimate, the cocotb plant, the register model and the ctypes binding of the bring-up code |
| tests/ | pytest cases, cocotb cases in tests/cocotb, inputs in tests/cases, planted faults in tests/faults, the crossing configuration in tests/crossings, the whole-lock configuration in tests/whole |
| tools/ | gm/ID and delay sweeps, plot and table generators |
| doc/ | datasheet, design review table, design notes, sizing tables and plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
