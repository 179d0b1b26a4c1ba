..
   -----------------------------------------------------------------------------
   design_review.rst  Design review findings and their coverage
   -----------------------------------------------------------------------------

=====================
llaclk Design Review
=====================

1 Method
========

The architecture of llaclk was checked before design work by working concrete
cases through it: headroom, range, stability and start-up at the worst corner
with real loads and parasitics, the logic's sequences, and the CPU time of the
longest run. A fault was kept only when a failing case showed it. Every fault
was removed by a change to the architecture, and no requirement was eased. A
second check of the same kind covered the mode changes between LOCKED,
HOLDOVER and SEARCH, the length of the holdover run, and the vtune points at
which the loop rows are judged.

Every finding is rated high, because each one either keeps the part from
locking or lets a binding row of the specification be missed without a
failing figure. A fix marked built is in the cells or benches together with
the run that covers it. A fix marked pending waits for the part named in the
table, and the rows it covers stand in signoff/pending until that part is built.

2 Architecture Findings
=======================

Table 1 lists the seven faults found in the architecture before design work.

.. list-table:: Table 1. Architecture findings
   :header-rows: 1
   :widths: 5 30 7 26 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The varactors put 0.48 to 0.6 pF on vtune, while C3 was 0.20 pF
       including them. The third pole falls from 25 to about 10 MHz, and at
       ss_hot with \|Kvco\| of 90 MHz/V the phase margin is 43 to 49°.
     - High
     - C3 is the measured vtune input with no MIM of its own. The vco bench
       measured 1.24 to 2.12 pF, not 0.5 to 0.6 pF, because the varactor
       coupling MIMs are seen through the gate resistors at loop
       frequencies. The filter was therefore resized to R2 24 kΩ, C1
       36.9 pF, C2 0.30 pF and R3 3 kΩ, for which a continuous-time hand
       calculation gives at least 55° and 1.56 to 1.78 MHz at the three
       corners over the measured C3 range.
     - The vco bench prints cvt_low_pf and cvt_high_pf at both window ends at
       every corner, and the model takes them. Rows bandwidth and phase_margin.
     - Built. The model bench takes the measured input at both window ends
       at every corner.
   * - R2
     - With a 3 ns watchdog, 300 fC lands on C2 and C3 (1.2 pF) before C1
       absorbs it. vtune peaks 170 mV off after 13 ns, which is 0.63 % of
       2.40 GHz at 90 MHz/V against the 0.5 % of row ref_loss_drift.
     - High
     - The holdover budget uses the peak, Icp·t/(C2 + C3). The watchdog
       latches hold after 0.6 to 1.0 ns of UP or DN while lock is high, which
       gives about 0.3 % and leaves 0.15 % for a net leakage of 25 nA at
       125 °C.
     - The holdover bench runs the filter in continuous time with the measured
       watchdog delay and the leakage at 125 °C, and reports the peak in the
       first 100 ns. Row ref_loss_drift.
     - Built. The holdover bench measures the watchdog and the leakage at
       125 °C and runs the logic around the model.
   * - R3
     - A 64-cycle window resolves 37.5 MHz, or 2.9 band steps. With the tank
       40 fF light, code 16 runs at 2.429 GHz and reads 64 in about a quarter
       of window phases, so bit 4 is cleared and the search ends 40 MHz off,
       beyond the 33 MHz that the varactor reaches. ACQUIRE had no exit, and up
       to 44 % of random-phase starts near codes 8, 16 and 24 never lock.
     - High
     - All five bits use 256-cycle windows (worst error about 1.7 steps).
       ACQUIRE times out into one neighbour step and a new search. Cold start
       is budgeted at about 24 µs.
     - Model cold start swept over tank offsets of ±5 band steps and random
       window phase at every corner (row lock_time). A logic bench case with
       the tank offset.
     - Built. The model bench runs the RTL's cold start under cocotb at 11
       tank offsets and 3 window phases at every corner, and the logic bench
       has the offset cases.
   * - R4
     - The reference returns 5 µs after loss with the divider about 4.9 ns
       off. ACQUIRE turns the pump on against that error, and the output swings
       2.4 to 3.8 % before relock, inside the 20 µs of row ref_loss_drift.
     - High
     - The pump stays off and the divider stages are held, then released on a
       returning reference edge by a flop clocked from ref_in. At most about
       0.5 ns of phase error remains. The register file's dead-clock flag
       releases the hold if the reference stops again during the pause.
     - A holdover case that returns the reference after 5 µs, held to 0.5 %.
     - Built. The detector takes the reference through a delay matched to
       the release flop and the divider's restart, so the restarted clk_div
       edge comes 0.04 to 0.39 ns after the reference at the detector. The
       holdover bench's return_after_5us case runs at the mean and at the
       earliest and latest tank phase and prints relock_drift_pct, held by
       the project's row relock_drift (0.18 to 0.22 % on the schematic at
       125 °C at the three corners).
   * - R5
     - After a holdover the reference returns for 320 ns and stops again
       during ACQUIRE. With the watchdog disarmed DN stays high, vtune moves
       0.13 V (0.5 %) in 5 ns and reaches the pump's compliance in 20 ns.
       Nothing flags it, because no count window closes without reference
       edges. A gap inside a SEARCH window inflates a count in the same way.
     - High
     - A long watchdog (15 ns) runs whenever the pump is on, ACQUIRE may enter
       HOLDOVER, and a count window that loses its reference is discarded and
       restarted.
     - Logic bench cases that stop the reference in SEARCH, in ACQUIRE and
       after a return (row logic_bench).
     - Built. Logic bench cases ref_stop_search, ref_stop_acquire and
       ref_stop_after_return.
   * - R6
     - out_en came from a clk_div flop whose clock-to-Q alone moves from
       0.17 ns at ff_cold to 0.58 ns at ss_hot, more than one 417 ps period.
       An enable edge just before the latch closes gives a runt shorter than
       40 % of the period at about a tenth of all phases, and eight bench
       phases 52 ps apart can miss them all.
     - High
     - en is retimed by two flops on the falling edge of the output clock
       inside outgate, ahead of the latch.
     - The gate bench sweeps enable and disable over one period in 5 ps steps
       and bisects around the worst phase, at every corner and at the cold
       crossing (row gate_pulse).
     - Built.
   * - R7
     - With vtune on source and drain and the bias on the gates, the upper
       varactor group needs a gate bias of about 1.83 V at ss_hot and 1.95 V
       at ff_cold. That is above the supply, so the two groups merge and the
       Kvco flattening is lost. The coupled swing also put about 2.4 V across
       a 1.8 V oxide.
     - High
     - vtune drives the varactor gates through the poly resistors, and vvar1
       and vvar2 (near 0.1 and 0.42 V) from the bias block drive source and
       drain as vco_core ports. Kvco becomes negative, so the pump polarity is
       reversed.
     - The vco bench at every corner, with vvar from the bias block, prints
       \|Kvco\| at the lock point and the peak varactor gate-to-body voltage
       (vvar_peak_v), held below 1.95 V by the project's own row
       vco_gate_peak.
     - Built.

3 Findings on Mode Changes and Judging Points
=============================================

Table 2 lists the four cases found in the mode changes, the holdover run and
the points at which the loop rows are judged.

.. list-table:: Table 2. Mode change and judging point findings
   :header-rows: 1
   :widths: 5 30 7 26 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - Loss of lock with the reference present cycles between HOLDOVER and
       LOCKED on the same band without end. A 0.2 % drift gives a 0.5-count
       error, so LOCKED is declared, the short watchdog fires again about
       every 6 µs, and the 8 bad windows that trigger a neighbour step never
       accumulate.
     - High
     - If hold recurs within a few windows of relocking while reference edges
       are present, the logic takes the neighbour step and then enters
       SEARCH.
     - A drift case in the logic bench (row logic_bench).
     - Built. Logic bench cases drift_past_reach and
       drift_far_beyond_reach.
   * - S2
     - The holdover bench returned the reference after 5 µs, so 20 µs of
       drift was never measured. A net leakage of 200 nA at 125 °C passes at
       5 µs but gives 0.58 % at 20 µs.
     - High
     - ref_loss_drift is measured with the reference absent for the full
       20 µs. The 5 µs return becomes a separate relock case.
     - The holdover bench (row ref_loss_drift) and its relock case.
     - Built. The holdover bench keeps the reference absent for 20 µs.
   * - S3
     - Divider realignment can leave the PFD nearly a full cycle out. DN, left
       set by the last clk_div edge, gives 9.5 ns pulses and about 0.7 V on
       C2 and C3.
     - High
     - Both PFD flops are held reset while arm is low. The logic raises arm
       only after the first clk_div edge of the restarted divider.
     - The holdover bench with the PFD state modelled (row ref_loss_drift).
     - Built. The logic raises arm after the first edge of the restarted
       divider (logic bench case return_after_5us), and the holdover bench
       models the PFD's state.
   * - S4
     - The loop and spur rows were judged at one lock point, while the band
       search can leave vtune at 0.48 or 1.32 V where the local Kvco is
       lower.
     - High
     - The pump and its buffer are designed to match over 0.45 to 1.35 V.
       Bandwidth, phase margin and spur are evaluated at both extreme vtune
       values with the local Kvco, and the worst is reported.
     - The model and the pump bench at both vtune extremes (rows bandwidth,
       phase_margin and ref_spur).
     - Built. The model bench prints bandwidth and phase margin at both
       extremes (bandwidth_low_mhz, bandwidth_high_mhz), and the pump bench
       runs the spur at the lock points of the nearest band's two neighbours.

4 Findings on the First Transistor Loop
=======================================

Table 3 lists the four cases found after the first transistor loop, from its
measured tuning curves, lock transients and run times.

.. list-table:: Table 3. Findings on the first transistor loop
   :header-rows: 1
   :widths: 5 30 7 26 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R8
     - The tuning curves flatten toward 1.4 V (42 to 52 MHz/V over 0.9 to
       1.4 V against 63 to 79 MHz/V below). A plain SAR can end 1.7 steps
       off on the flat side, where vtune pins at the pump's limit with an
       error below one count, so a count-only test declares lock. Where the
       point is just reachable the local \|Kvco\| gives 0.6 to 1.1 MHz.
     - High
     - The search ends with a window that keeps the nearer of two
       neighbours. LOCKED also needs no UP or DN seen high at a clk_div
       falling edge for 384 cycles. Icp was raised from 100 to 125 µA to
       centre the bandwidth. The model clamps vtune at the pump's measured
       compliance and judges bandwidth and margin at both vtune extremes
       with the local slope.
     - The model bench at every corner (rows lock_time, bandwidth,
       phase_margin, both extremes printed), logic bench cases flat_side
       and pinned_loop.
     - Built.
   * - R9
     - The zero near 180 kHz leaves a closed-loop pole beside it, so the
       1 ns step has a tail of tens of picoseconds. A 3 µs transistor run
       neither proves settling nor fits 30 minutes a corner under load.
     - High
     - The loop bench takes the run length from the model's settling time
       to 5 ps at the corner, times 1.3. Where the whole transistor loop
       would then take over 30 minutes (5 ms of CPU a time point), the
       specification's two-run form serves: a settling run with the
       transistor PFD, pump, filter and bias around a behavioural oscillator
       and divider fitted to the loop netlist's band, and ten reference
       cycles of the whole transistor loop started in lock.
     - The loop bench (rows lock_typical, lock_corners, model_agreement,
       power, and the project's rows loop_count and loop_correction), and
       doc/plots/lock_tt.png, the whole transistor lock at tt, with the tail
       on a picosecond scale.
     - Built.
   * - R10
     - vvar1 and vvar2 were 1 µA followers with 1 pF and followed vtune
       through a pole near 4 MHz, costing 3 to 5° of margin.
     - Medium
     - Each rail has 10 pF. The vco bench measures vvar/vtune by AC at 1 and
       3 MHz, and the model's loop gain includes it.
     - The vco bench figures vvar1_gain_1mhz to vvar2_gain_3mhz at every
       corner, the model bench's phase_margin, and the rail source of the
       jitter estimate.
     - Built.
   * - R11
     - One missing reference edge in lock, a relock within about 5.5 µs, and
       a second single-edge dropout 3 µs later looked like a recurring hold
       with the reference present, so the band was stepped by 13 MHz.
     - Medium
     - A hold counts as drift only if every reference edge arrived, checked
       by the prescaled reference period in clk_div cycles.
     - Logic bench case two_dropouts.
     - Built.

5 Findings on the Closed Loop
=============================

Table 4 lists the six cases found in the closed loop with its logic and model
(R12 to R17), the five cases found in the repairs they asked for (R18 to
R22), each amending one of them, and one found later in the logic top (R27).

.. list-table:: Table 4. Findings on the closed loop and its repairs
   :header-rows: 1
   :widths: 5 30 7 26 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R12
     - A clear bank bit's switch nodes sat at vdd and swung with the tank
       through the bank MIMs, 2.5 to 2.7 V against the grounded gate (2.59 V
       at tt and 2.75 V at ff_cold, code 0). vco_gate_peak held only the
       varactor gates.
     - High
     - A ladder in vco_core sets a clear bit's nodes at 0.52 vdd and a set
       bit's at 0.055 vdd, each level held by 2 pF. The bit inverters drive
       the bias resistors between the two levels.
     - Project row tank_device_peak (vco.device_peak_v): the largest voltage
       between two terminals of any device on the tank nodes over every code
       and vtune point of the vco bench, at every corner, on the extracted
       tank (the vco bench of signoff/llaclk.toml simulates the drawn
       vco_core's extraction).
     - Built (doc/notes/vco-bank-switch-stress.md).
   * - R13
     - vtune drives the varactors through about 3.1 kΩ of feeds in series
       with the coupling MIMs, but the model put the capacitance measured at
       rest straight behind R3, which overstated the margin at ss_hot's upper
       extreme by about 2°.
     - High
     - blocks.measure fits R_in in series with C to two 5 mV tones on
       vtune with the tank running, at both vtune extremes (6 and 18 MHz in
       the model bench, 8 and 24 MHz in the loop bench, 16 and 48 MHz in
       the holdover bench, and 1 and 3 MHz before the CPU cuts). The
       model, its noise transfer functions and the settling run's
       behavioural oscillator put R_in in series with R3 and follow the
       voltage on C.
     - The model bench's port_low and port_high figures, its phase_margin
       and bandwidth at both extremes, row ten_cycle_agreement, each on the
       extracted tank in the sign-off run of signoff/llaclk.toml.
     - Built (doc/notes/loop-vtune-port.md).
   * - R14
     - The ten transistor cycles were judged on the sign of their correction
       alone, which a dead pump passes, and model_agreement compared the
       model with a run whose oscillator was the model's own table.
     - High
     - The loop bench runs the model over the same ten cycles from the
       ten-cycle run's own filter state, first error, frequency offset,
       divider first-edge delay and static phase offset. The reference
       delay is measured with the detector armed, which accounts for the
       first error of 95 to 97 ps.
     - Project row ten_cycle_agreement at every corner.
     - Built (doc/notes/loop-ten-cycle-agreement.md).
   * - R15
     - Every corner took the two-run form, so the loop was never seen locking
       on transistors from its preset, and the settling run's figures were
       called schematic.
     - Medium
     - `make lock-whole CORNER=...` runs the whole transistor lock outside CI
       through tests/whole/whole.toml. Transient decks use KLU. Settling-run
       figures name the behavioural oscillator and divider.
     - The README's record of the whole runs at tt, ss_hot and ff_cold, and
       doc/plots/lock_tt.png from the whole run at tt.
     - Built. The whole runs locked at tt, ss_hot and ff_cold; a first tt
       run had ended at the bench's former 120-minute time-out and was run
       again (doc/notes/loop-whole-lock.md, doc/notes/spice-klu-solver.md).
   * - R16
     - One extra reference edge in lock gave a hold with no empty cycle, and a
       second one 3 µs after the relock was read as drift: the band stepped
       and a whole search started.
     - High
     - The reference monitor times every prescaled reference period in
       clk_div cycles against a short and a long limit, and a hold marked by
       either is a reference fault that never steps the band.
     - Logic bench case two_glitches.
     - Built (doc/notes/logic-reference-glitch.md).
   * - R17
     - The move from SETTLE to SEARCH set the band back to the start code, so
       the ACQUIRE timeout's neighbour step was lost and a band pinned
       mid-bank cycled through searches with no lock and no cal_fail.
     - High
     - After a timeout the controller acquires on the neighbour with no new
       search, in the direction of the count or, within ±1, of the phase
       detector's sign.
     - Logic bench case pinned_neighbour.
     - Built (doc/notes/logic-timeout-neighbour.md).
   * - R18
     - A short-period limit would read the divider's realignment pause as an
       extra edge, so every realignment would restart itself.
     - High
     - The monitor discards the prescaled period that holds the pause and
       restarts its count after it.
     - Logic bench cases return_after_5us and ref_stop_acquire, with the
       return swept over a clk_div period.
     - Built.
   * - R19
     - Agreement in percent of the first error would pass a loop gain off by
       half, including the discrepancy of R14.
     - High
     - Row ten_cycle_agreement takes the largest difference in percent of
       the model's own ten-cycle correction.
     - Row ten_cycle_agreement.
     - Built.
   * - R20
     - With a pump range narrower than one band step, ACQUIRE on the
       neighbour would cycle with the first band forever.
     - Medium
     - After the neighbour also times out, one new search, and cal_fail with
       the best code if it returns a code already tried. A bank end gives
       cal_fail at once.
     - Logic bench case narrow_range.
     - Built.
   * - R21
     - A set bank switch had only 27 to 36 mV of room at ff_cold.
     - Medium
     - The set level of R12 sits 0.1 V above ground, and each bit line
       reaches its switch gates through 11 kΩ with 0.5 pF, which holds the
       gate within 6 mV of vdd.
     - Row tank_device_peak over set and clear switches, on the extracted
       tank.
     - Built.
   * - R22
     - Once the port's R_in counts, the pole R2 (C2 + C3) limits the margin,
       and neither C2, R3 nor Icp alone restores 55°.
     - Medium
     - R2 and C1 scaled with Icp at a held Icp R2 and R2 C1: R2 16 kΩ, C1
       55.4 pF, Icp 188 µA.
     - Rows bandwidth and phase_margin at both extremes at every corner, and
       the holdover rows.
     - Built.
   * - R27
     - ENABLE cleared in lock stops clk_div with en, so the controller stays
       LOCKED, STATUS shows LOCK and re-enabling runs no search.
     - High
     - ENABLE low holds the clk_div domain in reset.
     - Logic bench cases disable_in_lock and power_up_when_locked.
     - Built.

6 Items Found Sound
===================

The following were worked through and needed no change: band coverage with
the kit's ±12 % MIM corners (2.30 to 2.53 GHz), the varactor span of about 4.5
steps at ss_hot, the start-up gm condition, the nominal loop, the jitter sum,
the mismatch spur, power, and the 3 µs loop run, which settles to 50 ps by
1.6 µs. The loss flag meets its limit at the fourth missing edge with no edge
to spare in the original architecture, and within two edges with the watchdog.

In the review of the closed loop, the closed-loop bandwidth and phase margin
recomputed from the run's own filter, Icp and slopes, the jitter integration
against closed forms, the Leeson figures' sources, the spur conversion and its
mismatch samples, the holdover arithmetic, the divider at 2.75 GHz at ss with
0.4 V of input, the absence of ideal elements between blocks, the controller's
synthesis with no latch, and the measurement code on signals of known answer
needed no change.
