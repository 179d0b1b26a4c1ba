# Ten-cycle run at ss_hot corrects the wrong way

In the clean-clone rehearsal of CI after the loop bench's whole-run estimate rose to 6.5 ms a point, every corner took the two-run form. At ss_hot the ten transistor cycles gave a correction of -5.67 ps against at least 0: the phase error at the detector went from -3.13 ps at the first compared edge to -8.79 ps at the tenth, away from zero. At tt the same form went from 8.55 ps to 0.71 ps (+7.84 ps), and the whole transistor run at ss_hot in the rehearsal before gave +258.67 ps.

Cause: not yet traced. The run starts in lock with vtune moved onto the prerun's frequency along the local slope and the reference 100 ps ahead; at ss_hot the reference delay is 1.14 ns against 0.86 ns at tt. Which part of that start leaves an error of the wrong sign has not been examined. At tt too the first compared error was 8.55 ps, not near the 100 ps by which the run sets the reference ahead, so the run's start is the first place to look at every corner, before the loop itself.

Attempts: none yet beyond this run. The row stands in signoff/pending with this figure.
