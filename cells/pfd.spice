*------------------------------------------------------------------------------
* pfd.spice  Tri-state phase-frequency detector with watchdog
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Resettable TSPC flip-flop, data tied high
*------------------------------------------------------------------------------

* state falls on a clk rising edge and returns high while rst is high. After
* rst falls with clk still high, n2 stays low until clk falls, so the same
* clk edge is never counted twice.
.subckt pfd_flop clk rst state vdd vss

Xp2r  s2a   rst   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge stack, recovers well inside 10 ns
Xp2   n2    clk   s2a  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge stack, recovers well inside 10 ns
Xn2r  n2    rst   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first step of the reset path, part of the minimum pulse

Xp3   state n2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ second step of the reset path, part of the minimum pulse
Xn3   state n2    s3a  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluation stack, sets clk-to-up
Xn3c  s3a   clk   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ evaluation stack, sets clk-to-up

.ends pfd_flop

*------------------------------------------------------------------------------
* Complementary output driver
*------------------------------------------------------------------------------

* The true output passes an always-on transmission gate so that both outputs
* see two stages and switch within a few picoseconds of each other.
.subckt pfd_driver state out outb vdd vss

Xtgn  mid   vdd   state vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the delay of the first inverter of outb
Xtgp  mid   vss   state vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the delay of the first inverter of outb
Xpo   out   mid   vdd  vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pump switch gates and wiring, about 20 fF
Xno   out   mid   vss  vss   sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pump switch gates and wiring, about 20 fF

Xpi   inv   state vdd  vdd   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load on the state node
Xni   inv   state vss  vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the state node
Xpob  outb  inv   vdd  vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as out
Xnob  outb  inv   vss  vss   sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as out

.ends pfd_driver

*------------------------------------------------------------------------------
* Watchdog ramp
*------------------------------------------------------------------------------

* The node is precharged while run is low and discharged through the poly
* resistor while run is high. The timing capacitor is an nfet gate, which stays
* inverted over the whole ramp and moves less over corners than the MIM would.
.subckt pfd_ramp run ramp vdd vss rlen=20 cw=3 cl=2

Xpre  ramp  run   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the ramp within 0.1 ns
Xres  ramp  tail  vss       sky130_fd_pr__res_high_po w=0.35 l={rlen} $ sets the timeout with the gate capacitance
Xdis  tail  run   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance well below the poly resistor
Xcap  vss   ramp  vss  vss  sky130_fd_pr__nfet_01v8 w={cw} l={cl} nf=1 ad={0.29*cw} as={0.29*cw} pd={2*(cw+0.29)} ps={2*(cw+0.29)} $ timing capacitance

.ends pfd_ramp

*------------------------------------------------------------------------------
* Reference delay
*------------------------------------------------------------------------------

* After a realignment the release flop clears div_rst on a reference edge,
* and the restarted divider's first clk_div edge follows 0.95 to 1.42 ns
* later. The reference reaches its detector flop through a delay of the
* same kind of stages (the kit flop's clock inverters first, then the
* divider's), which tracks that path over process and temperature. The kit
* flop's pull-ups are hvt devices, and the copies here are pfet_01v8 of the
* same size, like every device of the loop. The delay is a quarter of a
* nanosecond shorter than the path, so that the reference still comes first
* at every tank phase and arrives while arm is low.

* Each stage is an inverter loaded by two more gates of its own size, so that
* it switches at a fanout of three.
.subckt pfd_delay_flop in out vdd vss
Xp    out   in    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ the kit flop's clock inverter
Xn    out   in    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the kit flop's clock inverter
Xlp   vdd   out   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ two more gates, fanout of three
Xln   vss   out   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two more gates, fanout of three
.ends pfd_delay_flop

.subckt pfd_delay_divider in out vdd vss
Xp    out   in    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.29 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, about 0.15 ns a stage
Xn    out   in    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 0.15 ns a stage
Xlp   vdd   out   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.29 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two more gates, fanout of three
Xln   vss   out   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.29 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two more gates, fanout of three
.ends pfd_delay_divider

.subckt pfd_delay in out vdd vss
Xf1   in    f1    vdd vss pfd_delay_flop $ release flop's clock-to-output
Xf2   f1    f2    vdd vss pfd_delay_flop $ release flop's clock-to-output
Xd1   f2    d1    vdd vss pfd_delay_divider $ divider restart
Xd2   d1    d2    vdd vss pfd_delay_divider $ divider restart
Xd3   d2    d3    vdd vss pfd_delay_divider $ divider restart
Xd4   d3    d4    vdd vss pfd_delay_divider $ divider restart
Xd5   d4    d5    vdd vss pfd_delay_divider $ divider restart
Xop   out   d5    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sharp clock edge into the flop
Xon   out   d5    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharp clock edge into the flop
.ends pfd_delay

*------------------------------------------------------------------------------
* Detector
*------------------------------------------------------------------------------

.subckt pfd ref div arm lock up upb dn dnb hold vdd vss

* arm inversion
Xpa   armb  arm   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control
Xna   armb  arm   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control

* flip-flops, the reference behind its matched delay
Xdelay ref   ref_delayed vdd vss pfd_delay
Xfu   ref_delayed rst upstate vdd vss pfd_flop
Xfd   div    rst  dnstate vdd vss pfd_flop

* rst = not (arm and (upstate or dnstate)), a single stage so that the reset
* loop alone sets the minimum pulse
Xpr1  rst   arm     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static arm path
Xpr2  srp   upstate vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ two-high stack, sets the reset edge
Xpr3  rst   dnstate srp  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ two-high stack, sets the reset edge
Xnr1  rst   arm     snr  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release path, two-high
Xnr2  snr   upstate vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release path, two-high
Xnr3  snr   dnstate vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release path, two-high

* outputs to the pump
Xou   upstate up upb vdd vss pfd_driver
Xod   dnstate dn dnb vdd vss pfd_driver

*------------------------------------------------------------------------------
* Watchdog
*------------------------------------------------------------------------------

* either = up or dn
Xpea  either upstate vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both ramps
Xpeb  either dnstate vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both ramps
Xnea  either upstate sea  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack
Xneb  sea    dnstate vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high stack

Xshort either rampshort vdd vss pfd_ramp rlen=11.5 cw=3 cl=2 $ hold 0.7 to 0.93 ns after UP or DN rises, with lock high
Xlong  either ramplong  vdd vss pfd_ramp rlen=100 cw=5 cl=5 $ hold 13.7 to 15.9 ns after UP or DN rises
Xpl   setlong ramplong vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ threshold near vdd/2
Xnl   setlong ramplong vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold near vdd/2

* short set = ramp low and lock high, taken straight from the ramp to keep the
* latency after the threshold short
Xplk  lockb  lock      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control
Xnlk  lockb  lock      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
Xpsa  ssa    lockb     vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack, lowers the trip point
Xpsb  setshort rampshort ssa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack, lowers the trip point
Xnsa  setshort rampshort vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xnsb  setshort lockb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* Hold latch. heldb = nor(setshort, setlong, held) and held = nor(armb, heldb),
* so a low arm clears hold even while a set input is high.
Xpg1  sg1    setshort  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three-high stack
Xpg2  sg2    setlong   sg1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three-high stack
Xpg3  heldb  held      sg2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three-high stack
Xng1  heldb  setshort  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the hold edge
Xng2  heldb  setlong   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the hold edge
Xng3  heldb  held      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xph1  sh1    armb      vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack
Xph2  held   heldb     sh1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high stack
Xnh1  held   armb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xnh2  held   heldb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* Hold driver, a copy of the held gate sized for the load, so that arm clears
* hold without waiting for the set inputs to fall.
Xpo1  so1    armb      vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ two-high stack into the pump tri-state gates
Xpo2  hold   heldb     so1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ two-high stack into the pump tri-state gates
Xno1  hold   armb      vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears hold
Xno2  hold   heldb     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears hold

.ends pfd
