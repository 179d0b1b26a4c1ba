*------------------------------------------------------------------------------
* outbuf.spice  AC-coupled output clock buffer from one tank node
*------------------------------------------------------------------------------

.subckt outbuf in out en vdd vss

* input coupling and self-bias
xcouple  in       gate     sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ 150 fF, 5x the stage 1 gate, so 0.62 V of the 0.75 V peak reaches it
xbias    gate     s1       vss sky130_fd_pr__res_high_po w=0.35 l=52 $ 50 kOhm, high-pass corner near 0.2 GHz with the Miller-multiplied gate

* stage 1, self-biased at its own trip point
xn1      s1       gate     foot     vss  sky130_fd_pr__nfet_01v8 w=7     l=0.15 nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ sets the tank load near 26 fF with the coupling capacitor
xp1      s1       gate     vdd      vdd  sky130_fd_pr__pfet_01v8 w=16    l=0.15 nf=2 ad=4.64   as=4.64   pd=33.16  ps=33.16  $ puts the trip point near vdd/2 with the foot in series
xfoot    foot     en       vss      vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15 nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ wider than xn1, so the foot costs little pull-down
xhold    s1       en       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, holds s1 and gate at vdd when disabled

* taper to the gate clock input
xn2      s2       s1       vss      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ light load on s1 keeps its edges fast
xp2      s2       s1       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   $ 2.5x the nfet for equal rise and fall
xn3      s3       s2       vss      vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ fanout 2
xp3      s3       s2       vdd      vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.15 nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 2.5x the nfet for equal rise and fall
xn4      out      s3       vss      vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ fanout 2, drives the gate clock input and wire
xp4      out      s3       vdd      vdd  sky130_fd_pr__pfet_01v8 w=10    l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 2.5x the nfet for equal rise and fall

.ends outbuf
