*------------------------------------------------------------------------------
* outgate.spice  Retimed, latch-based glitch-free output clock gate
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Static latch, open while open is high, inverting
*------------------------------------------------------------------------------

.subckt outgate_latch d qb open openb vdd vss

* pass gate
xpassn   d        open     store    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ the keeper is clocked off while this conducts
xpassp   d        openb    store    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ passes a full high level

* storage inverter
xinvn    qb       store    vss      vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   $ on the half-period path, drives a pass gate or the enable inverter
xinvp    qb       store    vdd      vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 2x the nfet for a trip point near vdd/2

* keeper, clocked off while open
xkeepp1  keepp    qb       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   $ as strong as the forward inverter, for fast metastability recovery
xkeepp2  store    open     keepp    vdd  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   $ clocked off while the pass gate drives, so it never fights it
xkeepn2  store    openb    keepn    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ clocked off while the pass gate drives, so it never fights it
xkeepn1  keepn    qb       vss      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ as strong as the forward inverter, for fast metastability recovery

.ends outgate_latch

*------------------------------------------------------------------------------
* Flip-flop on the falling edge of clk
*------------------------------------------------------------------------------

.subckt outgate_flop d q clk clkb vdd vss
xmaster  d        masterb  clk      clkb   vdd vss outgate_latch
xslave   masterb  q        clkb     clk    vdd vss outgate_latch
.ends outgate_flop

*------------------------------------------------------------------------------
* Gate
*------------------------------------------------------------------------------

.subckt outgate clk en out vdd vss

* flop clocks
xclkbn   clkb     clk      vss      vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   $ drives four latches of the two flops
xclkbp   clkb     clk      vdd      vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 2x the nfet for even edges

* nand clock delay
* The nand clock runs four inverters behind clk so that it rises well after the
* enable settles, which must happen within half a period of the falling edge.
xdelay1n delay1   clk      vss      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ also clocks the enable latch
xdelay1p delay1   clk      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78   ps=3.78   $ pn ratio 1.6, set with the driver ratios for the least duty spread over corners
xdelay2n delay2   delay1   vss      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ fanout 1, delay only
xdelay2p delay2   delay1   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78   ps=3.78   $ pn ratio 1.6
xdelay3n delay3   delay2   vss      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ fanout 2
xdelay3p delay3   delay2   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.6   l=0.15 nf=1 ad=0.464  as=0.464  pd=3.78   ps=3.78   $ pn ratio 1.6
xclkdn   clkd     delay3   vss      vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ drives the nand clock input
xclkdp   clkd     delay3   vdd      vdd  sky130_fd_pr__pfet_01v8 w=3.2   l=0.15 nf=1 ad=0.928  as=0.928  pd=6.98   ps=6.98   $ pn ratio 1.6

* two-flop synchroniser
xsync1   en       sync1    clk      clkb   vdd vss outgate_flop
xsync2   sync1    sync2    clk      clkb   vdd vss outgate_flop

* enable latch, open while clk is low
* The latch runs on the first two delay taps, so that it closes about 50 ps
* after clk rises and still before the nand clock rises, which keeps its setup
* met at ss and -40 C when the first flop resolves late.
xlatch   sync2    enableb  delay1   delay2 vdd vss outgate_latch
xenn     enable   enableb  vss      vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ on the half-period path from the falling edge
xenp     enable   enableb  vdd      vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 2x the nfet for an even trip point

* and gate
xnandn1  gatedb   clkd     nandmid  vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ clock on the output side of the stack for the faster edge
xnandn2  nandmid  enable   vss      vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same width as xnandn1
xnandp1  gatedb   clkd     vdd      vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 1.5x a series nfet, sets even rise and fall at gatedb
xnandp2  gatedb   enable   vdd      vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ holds gatedb high when disabled

* driver into the ADC clock load
xdrv1n   drive1   gatedb   vss      vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   $ fanout near 3 from the nand
xdrv1p   drive1   gatedb   vdd      vdd  sky130_fd_pr__pfet_01v8 w=3.5   l=0.15 nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58   $ pn ratio 2.3
xdrv2n   drive2   drive1   vss      vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ fanout near 3
xdrv2p   drive2   drive1   vdd      vdd  sky130_fd_pr__pfet_01v8 w=9.7   l=0.15 nf=1 ad=2.813  as=2.813  pd=19.98  ps=19.98  $ pn ratio 2.4
xdrv3n   out      drive2   vss      vss  sky130_fd_pr__nfet_01v8 w=13.5  l=0.15 nf=1 ad=3.915  as=3.915  pd=27.58  ps=27.58  $ fanout near 3, edges near 45 ps into 200 fF
xdrv3p   out      drive2   vdd      vdd  sky130_fd_pr__pfet_01v8 w=31    l=0.15 nf=2 ad=8.99   as=8.99   pd=63.16  ps=63.16  $ pn ratio 2.4, centres the duty cycle between the corners

.ends outgate
