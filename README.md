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

RESULTS_TABLE

## 2 Sign-off

The project is judged by `signoff`, a sign-off command that is installed on the project's machines and that the project needs. It runs the benches of signoff/llaclk.toml at the typical, slow-hot and fast-cold corners and holds every figure to the specification's rows in signoff/llaclk.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. While a row or part stands in signoff/pending the run ends in SIGNOFF OPEN, and no release is cut.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make test` | makes the Python environment and runs the pytest cases of the measurement code |
| `make signoff` | makes the Python environment and runs `signoff run signoff/llaclk.toml` whole |

`make tables` remakes the gm/ID and inverter delay tables in doc/tables, `make sim BENCH=vco CORNER=tt` runs one bench at one corner, and `make plots` draws doc/plots from the last sign-off run. CI (.ci/run) installs its system packages, runs `make tables`, `make test` and `make signoff`, and prints signoff/pending.

RUN_TIME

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
