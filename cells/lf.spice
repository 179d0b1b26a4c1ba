*------------------------------------------------------------------------------
* lf.spice  Passive third-order loop filter with vtune preset
*------------------------------------------------------------------------------

.subckt lf in vtune preset vmid vss

* Loop values at tt: Icp 188 uA, |Kvco| 70 MHz/V, N 24. Crossover is
* Icp R2 |Kvco| / (2 pi N), near 1.4 MHz. The zero 1/(2 pi R2 C1) sits at
* 180 kHz. The VCO's own vtune input is the C3 of the loop and measures 1.2 to
* 2.1 pF over the window and corners, because the varactor coupling MIMs are
* seen through the gate resistors at loop frequencies, and about 3.2 kohm of
* those feeds stands in series with it. R3 and the feeds then put the last
* pole at R2 (C2 + C3), so R2 is kept low and Icp raised to hold Icp R2, with
* C1 raised to hold the zero. vtune carries no MIM of its own.

*------------------------------------------------------------------------------
* Zero branch
*------------------------------------------------------------------------------

xr2        in     zero   vss         sky130_fd_pr__res_high_po w=1.41 l=68.2                                  $ R2 16 kohm, 2/3 of the first loop's with Icp 3/2, same width as the bias rset
xc1a       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1, one of twenty-seven 2.05 pF units, 3/2 of the first loop's
xc1b       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1c       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1d       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1e       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1f       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1g       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1h       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1i       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1j       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1k       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1l       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1m       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1n       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1o       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1p       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1q       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1r       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1s       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1t       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1u       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1v       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1w       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1x       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1y       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1z       zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit
xc1aa      zero   vss                sky130_fd_pr__cap_mim_m3_1 w=31.86 l=31.86                               $ C1 unit, 55.4 pF in all

*------------------------------------------------------------------------------
* Ripple poles
*------------------------------------------------------------------------------

xc2        in     vss                sky130_fd_pr__cap_mim_m3_1 w=12.11 l=12.11                               $ C2 0.30 pF
xr3        in     vtune  vss         sky130_fd_pr__res_high_po w=1.41 l=11.8                                  $ R3 3 kohm

*------------------------------------------------------------------------------
* Preset switch
*------------------------------------------------------------------------------

* Both ends of R2 are tied to vmid, so C1 charges through the switch alone
* instead of through R2. An nfet alone serves, because both channel ends stay
* at 0.45 V or more in lock, so the switch is held off with negative gate
* drive and leaks only through its junctions.
xmnpreset  in     preset vmid   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15      ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.7 kohm at 0.8 V drive
xmnpresetz zero   preset vmid   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15      ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.7 kohm, C1 within 1 % in 1 us at ss_hot

.ends lf
