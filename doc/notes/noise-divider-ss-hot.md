# Divider and detector noise at ss_hot

In the last whole sign-off run, the model bench's jitter estimate gave a divider and detector term of 1.02 ps of the 1.18 ps total at ss_hot, against 0.08 ps at tt and 0.06 ps at ff_cold. All figures here come from the schematic through the model's noise estimate.

Cause: the term came from one edge, the rising edge of dn, which gave 1.015 ps of the 1.023 ps. The table below lists each edge of that run as the estimate took it, with the noise density at 1 MHz and the rms noise at the crossing, the time error (rms noise over slope) and the edge's share of the summed variance.

| Edge         | Slope tt, ss_hot (V/ns) | Noise at 1 MHz tt, ss_hot (uV/rtHz) | RMS noise tt, ss_hot (mV) | Time error tt, ss_hot (fs) | Share tt, ss_hot |
|--------------|-------------------------|-------------------------------------|---------------------------|----------------------------|------------------|
| xdiv.clk2400 | 52.6, 40.6              | 0.04, 0.06                          | 1.78, 1.95                | 34, 48                     | 1.5 %, 0.1 %     |
| xdiv.clk1200 | 21.4, 17.5              | 0.08, 0.17                          | 1.70, 1.87                | 80, 106                    | 8.4 %, 0.3 %     |
| xdiv.clk600  | 21.3, 17.4              | 0.09, 0.20                          | 1.70, 1.90                | 80, 110                    | 8.4 %, 0.3 %     |
| xdiv.clk300  | 16.7, 14.3              | 0.07, 0.14                          | 1.38, 1.52                | 83, 106                    | 9.2 %, 0.3 %     |
| clk_div      | 27.6, 21.3              | 0.07, 0.14                          | 1.67, 2.04                | 61, 95                     | 4.9 %, 0.3 %     |
| dn           | 40.3, 26.9              | 1.00, 12.25                         | 8.35, 50.18               | 207, 1864                  | 57.0 %, 97.5 %   |
| up           | 38.4, 26.1              | 0.17, 0.57                          | 3.43, 5.47                | 89, 209                    | 10.6 %, 1.2 %    |

At ss_hot, 87 % of the noise power at dn came from the reset pull-downs Xn2r of both detector flops, most of it flicker. In that run dn was the later of the two detector edges, so it set off the reset, and at ss_hot the reset had reached both flops by the time dn crossed mid-rail (rst at 1.28 V, both n2 nodes at 0.55 V). The .noise run at the frozen crossing carried the noise of those devices round the reset loop and through the flop and the driver at their DC gains, which the reset never reaches within one edge.

This is an artefact of the estimate, not a weakness of the detector. It was shown by rerunning the edge transient with a 20 mV offset in series with one device's gate and comparing the shift of the dn crossing with the frozen network's gain from the same offset, divided by the slope. The table below lists both in ps/V.

| Device   | Role                         | tt transient | tt frozen | ss_hot transient | ss_hot frozen |
|----------|------------------------------|--------------|-----------|------------------|---------------|
| xfd.xn2r | reset pull-down, dn flop     | 1.23         | 328       | 1.90             | 4987          |
| xfu.xn2r | reset pull-down, up flop     | 0.02         | 203       | 0.02             | 4540          |
| xfd.xn3  | evaluation, dn flop          | 40.3         | 13.3      | 60.5             | 27.2          |
| xod.xpo  | driver pull-up of dn         | 51.5         | 118       | 81.4             | 219           |

The same frozen network also undercounted the stages that had finished switching before the crossing, such as the flop's evaluation stack. Holding the reset nodes alone does not cure it, because the state pull-up Xp3 and the precharged n2 nodes of the TSPC stages, which float during evaluation and then see only the 1 kH hold, take over.

Fix: the estimate now follows every stage of both paths, 17 from the tank sampler's gate node to dn and 3 from the reference to up, with each stage of a reference delay line added in the order it switches. Each stage is frozen at its own crossing with every other node held stiff, so each edge takes the noise of its own stage only. The change is in python/llaclk/noise.py (DOWN_PATH, UP_PATH, detector_edges, edge_run and the stiff holds of divider_noise_deck). With these holds the frozen figures at ss_hot are 266 ps/V for xfd.xn3 at the dnstate edge and 220 ps/V for xod.xpo at the dn edge. For slow noise the estimate therefore stays high by 2.3 to 4.4 times in amplitude, which errs on the safe side. Holding the inner node of a two-high stack stiff leaves out the lower device and counts the upper one without degeneration. Against leaving that node free, it raised the noise power of the dnstate edge at ss_hot by 25 % and lowered that of the first div2 state edge by 18 %.

The new estimate made the first inverter of the div3 output taper the largest stage at tt and ss_hot. Its 0.5 um nfet pulled firstb down at 13.9 V/ns at ss_hot, the slowest edge on the feedback path, with flicker noise to match. Taper 1 is now 2 um and 1 um, the geometric mean between the flop output and the output stage, and the edge is 22.4 V/ns.

The table below gives the divider and detector term and the total jitter at each corner, from the edge runs and block measurements of the last whole run, whose detector has no reference delay.

| Corner  | Divider, old estimate (fs) | Divider, new estimate (fs) | Divider, new taper (fs) | Total, old (ps) | Total, new taper (ps) |
|---------|----------------------------|----------------------------|-------------------------|-----------------|-----------------------|
| tt      | 82.7                       | 162.4                      | 142.5                   | 0.474           | 0.488                 |
| ss_hot  | 1022.8                     | 255.7                      | 213.4                   | 1.182           | 0.629                 |
| ff_cold | 59.8                       | 137.8                      | 138.2                   | 0.365           | 0.386                 |

A detector with a reference delay line adds each stage of the line to the up path. With a line of ten inverters ahead of the up flop, the model bench's noise estimate gave a divider and detector term of 606 fs at ss_hot (0.842 ps total), of which the line gave 566 fs, and 443 fs at tt, of which the line gave 419 fs. Most of it came from the line's slow edges, 5.5 to 7.5 V/ns, the falling ones with the flicker noise of their 0.42 um nfets.
