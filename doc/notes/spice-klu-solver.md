# KLU in the transient decks

Every deck that takes bench.preamble asks ngspice for the KLU solver (`.option klu`), which runs the whole transistor loop faster per time point than the default Sparse 1.3. KLU gives wrong .noise results, so the four .noise decks of the noise estimate (core devices, rail and feed noise, pump, divider and detector edges) pass klu=False and keep `.option sparse`. Each log states the solver it used ("Using KLU as Direct Linear Solver").

## 1 Same figures on a block deck

One vco oscillation point (code 16, vtune 1.0 V, tt, from a vco bench run) and one gate deck (an enable and a disable six periods apart, tt) were each run with and without `.option klu`, one thread each.

| figure | Sparse | KLU |
|---|---|---|
| tank frequency (GHz) | 2.389727 | 2.389727 |
| differential amplitude (V) | 1.49081 | 1.49081 |
| core supply current (mA) | 2.14667 | 2.14667 |
| peak varactor gate voltage (V) | 1.44306 | 1.44306 |
| first output rising edge (ps) | 885.646 | 885.646 |
| mean output pulse width (ps) | 207.9031 | 207.9031 |

Every figure agreed to the digits printed, well inside a tenth of a percent.

The vco bench's small-signal deck (vtune input capacitance at both window ends, vvar1 and vvar2 against vtune at 1 and 3 MHz, tt) gave the same seven digits with either solver, so the AC decks that take the preamble keep KLU too.

## 2 A different start on the loop deck

The whole loop deck holds latches with two stable states (the output gate's synchroniser, the divider stages) and sets only the filter nodes by .ic. Run on the ten-cycle deck of a tt loop bench run, the two solvers found different operating points: the synchroniser's latch settled in the opposite state, the divider's input buffer output differed by 49 mV, and the tail node by 3 mV. The tank then started with a different phase and a slightly different frequency, and the ten-cycle errors began at 125.1 ps with KLU against 96.4 ps with Sparse.

The figures are still sound, because the prerun that times the ten cycles and the ten-cycle run itself use the same deck and the same solver, so they share their operating point. A deck whose result rests on one operating point among several must keep its prerun and its main run on one solver.

## 3 Time a point takes

The same ten-cycle deck (20134 time points) ran in 225.5 s with Sparse and 168.4 s with KLU, side by side with the load average between 6 and 9 on the 8 cores: 11.2 and 8.4 ms a point, 25 % less with KLU. On the small gate deck (8020 points) KLU was no faster (5.9 s against 5.4 s).
