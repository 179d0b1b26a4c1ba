# Ten-cycle run at ss_hot starts without its lead

In the clean-clone rehearsal of CI after the loop bench's whole-run estimate rose to 6.5 ms a point, every corner took the two-run form. At ss_hot the ten transistor cycles gave a correction of -5.67 ps against at least 0: the first divider edge came 3.13 ps after the delayed reference instead of the 100 ps lead that the run sets, and the last 8.79 ps after it. At tt the same form gave +7.84 ps (8.55 ps to 0.71 ps), and the whole run at ss_hot in the rehearsal before gave +258.67 ps.

Cause: not yet traced. The first error shows that the lead was lost before the first compared edge, which points at the run's start (the vtune moved onto the prerun's frequency, or the reference delay of 1.14 ns at ss_hot) rather than at the loop.

Attempts: none yet beyond this run. The row stands in signoff/pending with this figure.
