..
   -----------------------------------------------------------------------------
   datasheet.rst  Datasheet of the llaclk clock synthesiser IP
   -----------------------------------------------------------------------------

=================================
llaclk 2.40 GHz Clock Synthesiser
=================================

1 Description
=============

llaclk is an integer-N charge-pump PLL that makes the 2.40 GHz sampling clock
of a high-speed ADC from a 100 MHz reference, on SKY130 at 1.8 V ±5 % from
−40 to 125 °C. The VCO is divided by 24 and compared with the reference in a
tri-state PFD with reset delay and a watchdog. A 188 µA current-steering
charge pump with a unity-gain dummy-branch buffer drives a passive third-order
filter.

The VCO is a complementary NMOS/PMOS cross-coupled LC oscillator around a
4 nH coil outside the cell, with a capacitor-filtered PMOS tail, a 5-bit
binary MIM bank and nfet varactors biased through poly resistors. The tail
gate sits behind an RC filter of 1 MΩ and 32 pF with a start-up bypass,
because the core's frequency moves with its tail current. TSPC dividers
(÷2 three times, then ÷3) close the loop, and an AC-coupled buffer with a
latch-based glitch-free gate drives the ADC clock.

The logic (llaclk_logic, on sky130_fd_sc_hd) holds an APB register block on
pclk and the controller on the divided clock. The controller finds the band
by counting, detects lock and loss of lock, and holds the loop when the
reference is lost, then relocks without a new search. The block diagram shows
the analog blocks and the controls that the logic drives.

::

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

2 Ports
=======

2.1 Analog Top
--------------

The analog top cell, llaclk_analog (cells/levels/llaclk_analog.spice), has the
pins in the next table. Each control input is driven by the llaclk_logic
output of the same name, and b4 to b0 by band[4:0].

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - pin
     - direction
     - domain
     - function
   * - ref_in
     - in
     - reference
     - 100 MHz reference clock
   * - clk_out
     - out
     - output clock
     - 2.40 GHz ADC sampling clock from the output gate, into 200 fF
   * - clk_div
     - out
     - clk_div
     - VCO divided by 24 (100 MHz), the feedback clock of the PFD and the controller's clock
   * - hold
     - out
     - async
     - PFD watchdog, high while the pump is tri-stated after an UP or DN pulse outlasts its limit
   * - b0 to b4
     - in
     - clk_div
     - band code of the binary MIM bank (b4 is the most significant bit), a set bit adds capacitance
   * - en
     - in
     - pclk
     - enable of the bias, VCO core, divider and output buffer
   * - arm
     - in
     - clk_div
     - enables the charge pump, and releases the PFD's flops when high
   * - lock
     - in
     - clk_div
     - selects the PFD's short watchdog (0.6 to 1.0 ns) in lock
   * - preset
     - in
     - clk_div
     - holds vtune at vmid through the filter's preset switch during the band search
   * - div_rst
     - in
     - ref_in
     - holds the dividers for the phase realignment after a reference loss
   * - out_en
     - in
     - pclk
     - output gate enable, retimed on the falling edge of the output clock
   * - up, dn
     - out
     - async
     - PFD pulses, for the phase condition of the lock detection
   * - vdd
     - supply
     - –
     - 1.8 V supply
   * - vss
     - supply
     - –
     - ground

2.2 Logic Top
-------------

The logic top, llaclk_logic, has the ports in the next table. Every output to
the analog top comes from a flop with asynchronous reset, so the analog blocks
are in a safe state before any clock runs.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 10 54

   * - port
     - direction
     - width
     - domain
     - function
   * - rst_n
     - in
     - 1
     - async
     - power-on reset, active low, asserted asynchronously
   * - pclk
     - in
     - 1
     - pclk
     - APB clock, 50 MHz
   * - psel, penable, pwrite
     - in
     - 1
     - pclk
     - APB controls
   * - paddr
     - in
     - 6
     - pclk
     - byte address, word aligned (paddr[1:0] ignored)
   * - pwdata
     - in
     - 32
     - pclk
     - APB write data
   * - prdata
     - out
     - 32
     - pclk
     - APB read data
   * - pready
     - out
     - 1
     - pclk
     - always 1, no wait states
   * - pslverr
     - out
     - 1
     - pclk
     - 1 on an access to an unmapped offset (0x1C to 0x3C)
   * - clk_div
     - in
     - 1
     - clock
     - divided VCO clock, 100 MHz
   * - ref_in
     - in
     - 1
     - clock
     - reference, 100 MHz
   * - hold
     - in
     - 1
     - async
     - PFD watchdog
   * - up, dn
     - in
     - 1
     - async
     - PFD pulses, for the phase condition of lock detection
   * - band
     - out
     - 5
     - clk_div
     - band code to the bank
   * - preset, arm, lock
     - out
     - 1
     - clk_div
     - vtune preset, pump enable and lock to the analog top
   * - div_rst
     - out
     - 1
     - ref_in
     - divider hold for realignment, cleared by a reference edge
   * - out_en
     - out
     - 1
     - pclk
     - output gate enable (CTRL.OUT_EN), reset 0
   * - en
     - out
     - 1
     - pclk
     - analog enable (CTRL.ENABLE), reset 0

3 Register Map
==============

The registers are 32 bits wide at the byte offsets of the next table. Bits
that the table does not name read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 12 60

   * - offset
     - name
     - access
     - reset
     - fields
   * - 0x00
     - ID
     - RO
     - 0x11AC0100
     - 31:16 PART (0x11AC), 15:0 REVISION (0x0100)
   * - 0x04
     - CTRL
     - RW
     - 0x00001000
     - 0 ENABLE, 1 OUT_EN, 2 OVERRIDE, 12:8 CODE (reset 16)
   * - 0x08
     - CMD
     - WO, reads 0
     - –
     - 0 RELOCK
   * - 0x0C
     - STATUS
     - RO
     - 0x00001000
     - 2:0 STATE, 3 LOCK, 4 CAL_FAIL, 5 REF_LOST, 6 CLK_DEAD, 12:8 BAND, 19:16 SEARCHES
   * - 0x10
     - EVENTS
     - RW1C
     - 0
     - 0 LOCKED (lock rose), 1 UNLOCKED (lock fell), 2 HOLDOVER (HOLDOVER entered),
       3 REF_LOST (ref_lost rose), 4 CAL_FAIL (cal_fail rose), 5 CLK_DEAD (clk_dead rose),
       6 SEARCH (a band search started)
   * - 0x14
     - COUNT
     - RO
     - 0
     - 9:0 COUNT
   * - 0x18
     - COMPARE
     - RO
     - 0
     - 9:0 LOWER, 25:16 UPPER

Setting CTRL.ENABLE raises en and starts the controller from RESET once
clk_div runs. Clearing it stops clk_div with en, so it holds the controller
and the clk_div side of the registers in reset instead of passing through a
synchroniser. The controller is then in RESET at once from any state, and
STATUS, COUNT and COMPARE read their reset values. A LOCK that STATUS showed
sets EVENTS.UNLOCKED, and an event not yet carried to pclk is lost. EVENTS
keeps its bits until they are cleared. OUT_EN drives out_en,
which the output gate retimes on the output clock, so that no output pulse
is shorter than 40 % of the period when the gate switches (row gate_pulse).

OVERRIDE and CODE are read by the controller at the end of SETTLE. With
OVERRIDE set, the band is set to CODE and the controller goes to ACQUIRE
without a search. An ACQUIRE timeout then never steps the band or raises
CAL_FAIL, and the loop keeps trying on CODE. The holdover drift rule never
steps the band either. Writing CTRL while enabled restarts nothing, and a new
OVERRIDE or CODE takes effect at the next RELOCK or rising ENABLE.

Writing 1 to CMD.RELOCK in any state but RESET starts a fresh attempt from
SETTLE, with vtune preset, the pump disarmed and lock and CAL_FAIL cleared, as
after ENABLE rises but without passing through RESET. The request crosses into
the clk_div domain as a toggle, so that no write is missed, and the controller
uses the CODE written before it. RELOCK is ignored while ENABLE is 0.

STATUS is one snapshot of the controller, carried from clk_div to pclk under a
request and acknowledge handshake, so every field of one read comes from the
same clk_div cycle. STATE reads 0 in RESET, 1 in SETTLE, 2 in SEARCH, 3 in
ACQUIRE, 4 in LOCKED and 5 in HOLDOVER. SEARCHES counts the band searches
started since the controller left RESET and saturates at 15. A relock after a
reference loss runs no search and leaves it unchanged. If clk_div stops
while ENABLE is 1, STATUS freezes except CLK_DEAD, which the pclk domain sets
after 20 µs.

EVENTS bits are sticky and cleared by writing 1. They accumulate on the
clk_div side between status transfers, so an event shorter than a transfer
(lock falling and rising again, for example) is still reported. CLK_DEAD and
its event are set on the pclk side.

COUNT holds the clk_div cycles of the last count window of 256 reference
cycles, which is 256 on frequency and moves by about 1.4 a band step. COMPARE
holds the counts of the lower and the upper code of the search's final
comparison, which keeps the code nearer 256.

4 Operating Conditions
======================

The IP is specified over the conditions in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - parameter
     - minimum
     - typical
     - maximum
     - unit
   * - supply, vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - temperature
     - −40
     - –
     - 125
     - °C
   * - reference frequency
     - –
     - 100
     - –
     - MHz
   * - output frequency
     - –
     - 2400
     - –
     - MHz
   * - output clock load
     - –
     - 200
     - –
     - fF
   * - APB clock, pclk
     - –
     - 50
     - –
     - MHz

The reference is taken as a crystal oscillator with the phase noise of the
next table, which the output sees 27.6 dB higher inside the loop bandwidth.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - offset from 100 MHz
     - phase noise (dBc/Hz)
   * - 1 kHz
     - −135
   * - 10 kHz
     - −150
   * - floor
     - −155

The sign-off runs its benches at the first three corners of the next table.
Each block's shortest bench (vco, gate, pump and model) ran once outside CI at
the four crossings of the specification's ranges, on the schematic revision
before the bank bias, the running vtune port and the re-centred filter and
pump (README, section 1.4). Every binding row was met at every crossing in
that run, and the output duty cycle missed its stretch target in one mismatch
sample at ff_hot_low and one at ss_passives_low (section 11).

.. generated: corners

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 14 18 30

   * - corner
     - process
     - supply (V)
     - temperature (°C)
     - resistors and capacitors
     - run
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - ``signoff run signoff/llaclk.toml``
   * - ss_hot
     - ss
     - 1.71
     - 125
     - high
     - ``signoff run signoff/llaclk.toml``
   * - ff_cold
     - ff
     - 1.89
     - -40
     - low
     - ``signoff run signoff/llaclk.toml``
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
     - ``make crossings``, outside CI
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
     - ``make crossings``, outside CI
   * - ss_passives_low
     - ss
     - 1.71
     - 125
     - low
     - ``make crossings``, outside CI
   * - ff_passives_high
     - ff
     - 1.89
     - -40
     - high
     - ``make crossings``, outside CI

.. end of generated: corners

5 Electrical Characteristics
============================

The rows of this section are the specification's rows and the project's own
rows (signoff/llaclk.limits.toml and signoff/llaclk.toml). The column "from"
names what made each figure, with the meanings of the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - from
     - meaning
   * - schematic
     - the hand-written transistor netlists with junction areas and the estimated wire loads of cells/levels
   * - extracted vco_core, schematic blocks
     - vco_core extracted from its drawn layout (capacitance only), the other blocks as schematic
   * - model, extracted vco_core, schematic blocks
     - the z-domain model of python/llaclk/model.py, every parameter measured on those blocks at that corner in the same bench run
   * - settling run
     - the transistor PFD, pump, filter and bias around a behavioural oscillator and divider fitted to the loop netlist's own band at that corner
   * - ten transistor cycles
     - the whole transistor loop (every analog block as transistors) for ten reference cycles started in lock
   * - RTL around the model
     - the controller's RTL in Icarus under cocotb, closed through the model
   * - routed logic of the stock flow
     - llaclk_logic after the stock OpenROAD flow, timed from its final database with the extracted parasitics, and its routed netlist in Icarus with the kit's cell models

The run behind the generated tables of this revision is the clean-clone
rehearsal of CI of revision 7ee2de4 from 05:40 UTC, whose sign-off folders
were copied to build/signoff before ``make datasheet``.

The generated parts of this datasheet (the corner table of section 4 and the
run sentences and tables of sections 5, 8, 9, 10 and 11) sit between comment
markers and are written by ``make datasheet`` (tools/datasheet.py, with the
rows of tools/results_table.py, which also writes the README's tables).

.. generated: run

The figures come from the run of ``signoff run signoff/llaclk.toml`` in ``build/signoff/llaclk``, which ended SIGNOFF PASS.

.. end of generated: run

The next table gives every row at each corner. Rows bandwidth and
phase_margin use the pump's DC currents, and both fail at ss_hot with the
pump's charge slope at balance (section 11). A row with mismatch samples or
a temperature of its own shows its worst sample or condition in parentheses.
A dash marks a corner at which the row does not run, and a row without a
figure in the run reads "not measured". The flow rows come from the kit's
stock OpenROAD flow on llaclk_logic, which times its own slow and fast corners
with a 5 % derate and runs once.

.. generated: results

.. list-table::
   :header-rows: 1
   :widths: 16 13 10 10 10 21 20

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - from
     - status
   * - tune_low
     - ≤ 2.35 GHz
     - 2.2443
     - 2.1675
     - 2.3031
     - extracted vco_core, schematic blocks
     - met
   * - tune_high
     - ≥ 2.45 GHz
     - 2.6405
     - 2.6006
     - 2.651
     - extracted vco_core, schematic blocks
     - met
   * - band_overlap
     - ≥ 3 steps
     - 4.679
     - 4.203
     - 5.232
     - extracted vco_core, schematic blocks
     - met
   * - tank_load
     - ≤ 50 fF
     - 26.22
     - 24.35
     - 26.82
     - extracted vco_core, schematic blocks
     - met
   * - lock_time
     - ≤ 30 us
     - 23.179
     - 23.637
     - 22.903
     - model, extracted vco_core, schematic blocks
     - met
   * - bandwidth
     - ≥ 1.2 and ≤ 3 MHz
     - 2.045
     - 2.248
     - 1.675
     - model, extracted vco_core, schematic blocks
     - met
   * - phase_margin
     - ≥ 50 deg
     - 59.87
     - 56.34
     - 61.11
     - model, extracted vco_core, schematic blocks
     - met
   * - jitter
     - ≤ 1.5 ps rms
     - 0.5375
     - 0.6991
     - 0.4198
     - model, extracted vco_core, schematic blocks
     - met
   * - jitter_stretch
     - ≤ 1.2 ps rms
     - 0.5375
     - 0.6991
     - 0.4198
     - model, extracted vco_core, schematic blocks
     - stretch, met
   * - leeson_check
     - ≤ 6 dB
     - 2.481
     - 1.334
     - 4.356
     - model, extracted vco_core, schematic blocks
     - met
   * - ref_spur
     - ≤ -42 dBc
     - -97.72 (sample 6)
     - -97.11 (sample 8)
     - -95.18 (sample 6)
     - extracted vco_core, schematic blocks
     - met
   * - ref_loss_flag
     - ≤ 4 edges
     - 3 (temp=125)
     - 3 (temp=125)
     - 3 (temp=125)
     - model, extracted vco_core, schematic blocks
     - met
   * - ref_loss_drift
     - ≤ 0.5 %
     - 0.1136 (temp=125)
     - 0.1118 (temp=125)
     - 0.1338 (temp=125)
     - model, extracted vco_core, schematic blocks
     - met
   * - gate_pulse
     - ≥ 40 % of period
     - 48.99
     - 47.93
     - 48.16
     - schematic
     - met
   * - duty_stretch
     - ≥ 48 and ≤ 52 %
     - 48.778 (sample 6)
     - not run
     - not run
     - schematic
     - stretch, met
   * - power
     - ≤ 30 mW
     - 9.221
     - –
     - –
     - extracted vco_core, schematic blocks, ten transistor cycles
     - met
   * - lock_typical
     - ≤ 50 ps
     - 4.2
     - –
     - –
     - extracted vco_core, schematic blocks, settling run, behavioural oscillator and divider
     - met
   * - lock_corners
     - ≤ 50 ps
     - 4.2
     - 4.49
     - 4.13
     - extracted vco_core, schematic blocks, settling run, behavioural oscillator and divider
     - met
   * - model_agreement
     - ≤ 20 % of step
     - 8.27
     - 2.8
     - 10.97
     - extracted vco_core, schematic blocks, model against the settling run, behavioural oscillator and divider
     - met
   * - logic_bench
     - ≤ 0
     - 0
     - –
     - –
     - RTL around the model
     - met
   * - logic_reset
     - ≤ 0
     - 0
     - –
     - –
     - RTL around the model
     - met
   * - flow_violations
     - ≤ 0
     - 0
     - –
     - –
     - routed logic of the stock flow
     - met
   * - flow_setup
     - ≥ 0 ns
     - 0.5155
     - –
     - –
     - routed logic of the stock flow
     - met
   * - flow_hold
     - ≥ 0 ns
     - 0.0949
     - –
     - –
     - routed logic of the stock flow
     - met
   * - vco_gate_peak
     - ≤ 1.95 V
     - 1.8232
     - 1.7976
     - 1.8362
     - extracted vco_core, schematic blocks
     - met
   * - tank_device_peak
     - ≤ 1.95 V
     - 1.8299
     - 1.7976
     - 1.9154
     - extracted vco_core, schematic blocks
     - met
   * - loop_count
     - ≥ 24 and ≤ 24 cycles
     - 24
     - 24
     - 24
     - extracted vco_core, schematic blocks, ten transistor cycles
     - met
   * - loop_correction
     - ≥ 0 ps
     - 52.09
     - 53.45
     - 49.01
     - extracted vco_core, schematic blocks, ten transistor cycles
     - met
   * - ten_cycle_agreement
     - ≤ 20 % of correction
     - 1.08
     - 6.29
     - 0.83
     - extracted vco_core, schematic blocks, model against the ten transistor cycles
     - met
   * - flow_reset
     - ≤ 0
     - 0
     - –
     - –
     - routed logic of the stock flow
     - met
   * - relock_drift
     - ≤ 0.5 %
     - 0.2142 (temp=125)
     - 0.2251 (temp=125)
     - 0.207 (temp=125)
     - model, extracted vco_core, schematic blocks
     - met

.. end of generated: results

The benches print further figures that no row holds. The next table gives them
per corner from the same run. The holdover figures are at 125 °C at every
corner.

.. generated: figures

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 8

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - bench
   * - band code nearest 2.40 GHz at vtune 0.9 V
     - 17
     - 11
     - 22
     - vco
   * - \|Kvco\| at the lock point (MHz/V)
     - 70.2
     - 68.8
     - 66.4
     - vco
   * - vtune input capacitance at 0.4 V (pF)
     - 1.54
     - 1.70
     - 1.39
     - vco
   * - vtune input capacitance at 1.4 V (pF)
     - 2.17
     - 2.28
     - 2.06
     - vco
   * - worst tank device stress: code / vtune (V)
     - 0 / 0.4
     - 0 / 1.4
     - 0 / 0.4
     - vco
   * - vvar1/vtune at 1 MHz
     - 0.043
     - 0.038
     - 0.047
     - vco
   * - vvar2/vtune at 1 MHz
     - 0.013
     - 0.017
     - 0.008
     - vco
   * - VCO core power at code 16, 0.9 V (mW)
     - 3.81
     - 2.97
     - 4.90
     - vco
   * - lowest vtune the search leaves (V)
     - 0.631
     - 0.665
     - 0.592
     - model
   * - highest vtune the search leaves (V)
     - 0.907
     - 0.814
     - 0.998
     - model
   * - \|Kvco\| there, low / high (MHz/V)
     - 72.1 / 70.0
     - 81.0 / 80.7
     - 60.4 / 55.1
     - model
   * - vtune port with the tank running there, R_in low / high (kohm)
     - 2.96 / 2.96
     - 3.44 / 3.55
     - 2.54 / 2.68
     - model
   * - vtune port with the tank running there, C low / high (pF)
     - 1.73 / 1.88
     - 1.89 / 1.98
     - 1.58 / 1.79
     - model
   * - bandwidth, low / high (MHz)
     - 2.11 / 2.04
     - 2.25 / 2.23
     - 1.82 / 1.68
     - model
   * - phase margin, low / high (deg)
     - 60.7 / 59.9
     - 57.1 / 56.3
     - 62.4 / 61.1
     - model
   * - bias and core start-up (us)
     - 0.80
     - 1.21
     - 0.53
     - model
   * - model settling time to 5 ps (us)
     - 2.44
     - 3.01
     - 2.07
     - loop
   * - settling run length (us)
     - 3.37
     - 4.11
     - 2.89
     - loop
   * - whole transistor run, estimated (min)
     - 45
     - 55
     - 39
     - loop
   * - static phase offset, settling run (ps)
     - -4.04
     - -4.31
     - -3.77
     - loop
   * - first error of the ten transistor cycles (ps)
     - 96.4
     - 95.4
     - 96.7
     - loop
   * - correction over ten cycles, transistors / model (ps)
     - 52.1 / 52.1
     - 53.5 / 50.3
     - 49.0 / 49.4
     - loop
   * - pump static phase offset at balance, low / high, sample 1 (ps)
     - 5.8 / 1.0
     - -0.9 / -4.3
     - 8.0 / 0.1
     - pump
   * - pump leakage with hold, at the corner, sample 1 (nA)
     - -0.0018
     - -0.1662
     - -0.0017
     - pump
   * - pump leakage with hold, at 125 C (nA)
     - -0.1662
     - -0.1662
     - -0.1660
     - holdover
   * - vtune peak in the first 100 ns of a loss, 125 C (%)
     - 0.114
     - 0.112
     - 0.134
     - holdover
   * - relock after a 5 us loss, 125 C (us)
     - 5.54
     - 5.54
     - 5.54
     - holdover
   * - output duty cycle, nominal (%)
     - 50.25
     - 49.08
     - 51.13
     - gate

.. end of generated: figures

6 Tuning Curves
===============

Figure 1 shows the frequency of every band against vtune at tt. Every band is
run at vtune 0.4, 0.9 and 1.4 V from the tank's oscillating state. The figure
was drawn from a vco bench run that also swept the bands within two steps of
2.40 GHz at 0.1 V steps, a grid the bench no longer runs. The grey band marks 2.35
to 2.45 GHz, which must be reached within the 0.4 to 1.4 V window at every
corner.

.. figure:: plots/tuning.png
   :alt: Frequency against vtune for band codes 0 to 31 at tt

   Figure 1. Tuning curves at tt, extracted vco_core with the coil model and
   schematic bias. Drawn by ``make plots`` (tools/plot_tuning.py) from the vco
   bench of the clean-clone rehearsal of revision 90ad8cb
   (build/signoff/llaclk).

7 Lock Transient
================

Figure 2 shows the whole transistor loop, every analog block as transistors,
locking at tt from the preset codes and vtune with a 1 ns phase step, beside
the model from the same start. The run comes from ``make lock-whole
CORNER=tt`` on the schematic of the revision before the tank was drawn, with
the estimated wire loads of cells/levels. It settles to a static phase offset
of 5.74 ps and stays within 5 ps of its end after 1.67 µs, against the
model's 2.33 µs. The same lock on the extracted tank has not been run to its
end, because the runs started beside the clean-clone rehearsal of revision
90ad8cb were stopped before their lock transients began (README, section 1.2).

.. figure:: plots/lock_tt.png
   :alt: Phase error and vtune of the whole transistor lock at tt

   Figure 2. Whole transistor lock at tt, schematic of the revision before
   the tank was drawn, with the model beside it and the tail on a picosecond
   scale. Drawn by ``make plots`` (tools/plot_lock.py) from that run.

8 Phase Noise and Jitter
========================

ngspice has no periodic noise analysis and its devices are silent in
transient, so the phase noise and jitter of this section are estimates from
.noise and the VCO core's impulse sensitivity, not measurements of random
jitter. The core's impulse sensitivity comes from 48 small charge kicks into
tp, tn and the tail node in one transient, and its device noise from .noise
with the tank held at 20 points of a settled cycle. Every other source comes
from .noise at its bias point, and each is shaped by the model's loop. The
reference follows the profile of section 4. The divider and PFD estimate
freezes each stage at its own crossing and divides its noise by the edge
slope, which reads 2 to 4 times high for slow noise. Jitter is integrated
from 10 kHz to 40 MHz, and the Leeson estimate takes F from .noise and Q and
swing from the tank.

The next table gives the jitter from each source and the VCO core's phase
noise at 1 MHz against its Leeson estimate, per corner, from the model bench
of the run of section 5. The integrated total is row jitter of section 5.

.. generated: noise

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 8

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - bench
   * - jitter from the VCO core (fs)
     - 145
     - 142
     - 182
     - model
   * - jitter from the pump and bias (fs)
     - 327
     - 419
     - 235
     - model
   * - jitter from the filter resistors (fs)
     - 95
     - 125
     - 70
     - model
   * - jitter from the feed resistors (fs)
     - 40
     - 52
     - 30
     - model
   * - jitter from vvar1 and vvar2 (fs)
     - 90
     - 102
     - 80
     - model
   * - jitter from the divider and PFD (fs)
     - 371
     - 510
     - 268
     - model
   * - jitter from the reference (fs)
     - 67
     - 66
     - 66
     - model
   * - VCO phase noise at 1 MHz, estimate / Leeson (dBc/Hz)
     - -119.9 / -122.4
     - -119.9 / -121.2
     - -118.6 / -123.0
     - model

.. end of generated: noise

.. figure:: plots/phase_noise.png
   :alt: Output phase noise by source at ss_hot

   Figure 3. Output phase noise by source at ss_hot, estimate. Drawn by
   ``make plots`` (tools/plot_noise.py) from the model bench of a sign-off run
   on the schematic revision before the tank was drawn (0.71 ps rms in all
   there). It has not been redrawn from the run of section 5.

9 Layout
========

vco_core is drawn by layout/vco_core.py in gdstk, without the coil, which stays
a pi model outside the cell. The bank sits at the bottom of the tank's axis
and the varactors with the fixed MIM above it. The core is drawn upside down
at the top, so that its cross-coupled pairs face the varactors and its
tail-gate filter array ends the cell. tp and tn run on two matched met5
spines from the pairs down to their pins at the bank's end, where the coil
connects. signoff/vco_core.toml judges the drawn cell alone: DRC in the kit's
KLayout deck and Magic's full rules, LVS in netgen, extraction of capacitance
only, and the tank bench on the extracted cell, whose worst band must span at
least 3 band steps (row tank_span).

.. figure:: plots/layout.png
   :alt: Drawn vco_core cell

   Figure 4. Drawn vco_core. Drawn by ``make plots`` (tools/plot_layout.py)
   from the GDS that ``make layout`` writes (build/layout/vco_core.gds, which
   is not committed).

.. generated: tank_run

The figures come from the run of ``signoff run signoff/vco_core.toml`` in ``build/signoff/vco_core``, which ended SIGNOFF PASS.

.. end of generated: tank_run

The next table gives the checks and figures of the drawn tank.

.. generated: tank

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - figure
     - value
     - run
   * - drc
     - pass
     - ``signoff run signoff/vco_core.toml``, build/signoff/vco_core
   * - lvs
     - pass
     - ``signoff run signoff/vco_core.toml``, build/signoff/vco_core
   * - pex
     - pass
     - ``signoff run signoff/vco_core.toml``, build/signoff/vco_core
   * - area (um²)
     - 108987
     - ``signoff run signoff/vco_core.toml``, build/signoff/vco_core
   * - extracted wiring capacitance, all nets (fF)
     - 4239
     - ``signoff run signoff/vco_core.toml``, build/signoff/vco_core
   * - tank_span at tt (steps, at least 3)
     - 4.674
     - ``signoff run signoff/vco_core.toml``, build/signoff/vco_core, extracted tank
   * - tank_span at ss_hot (steps, at least 3)
     - 4.199
     - ``signoff run signoff/vco_core.toml``, build/signoff/vco_core, extracted tank
   * - tank_span at ff_cold (steps, at least 3)
     - 5.226
     - ``signoff run signoff/vco_core.toml``, build/signoff/vco_core, extracted tank

.. end of generated: tank

10 Bring-Up Sequence
====================

The C bring-up code (sw/llaclk.h and sw/llaclk.c) reaches the registers
through an llaclk_bus, whose members the next table lists.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - member
     - function
   * - read(context, offset)
     - returns the register at a byte offset
   * - write(context, offset, value)
     - writes the register at a byte offset
   * - delay_us(context, microseconds)
     - waits; the sequences count their time through these calls only
   * - reference(context, on)
     - board control of ref_in, used by the reference-loss drill only
   * - context
     - handed to every call

Every sequence returns LLACLK_OK (0) or the status of the next table, and
fills an llaclk_report with the last ID, CTRL, STATUS and EVENTS words read,
the band and SEARCHES before and after, COUNT once locked, and the
microseconds counted through its own delays.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - status
     - meaning
   * - LLACLK_ERR_ARGUMENT
     - null pointer, or a code or time out of range
   * - LLACLK_ERR_ID
     - ID does not read 0x11AC0100
   * - LLACLK_ERR_NOT_ENABLED
     - CTRL.ENABLE is 0, so RELOCK would be ignored
   * - LLACLK_ERR_TIMEOUT
     - no lock within the time given
   * - LLACLK_ERR_NO_REFERENCE
     - no lock within the time given, with REF_LOST set
   * - LLACLK_ERR_CALIBRATION
     - CAL_FAIL set
   * - LLACLK_ERR_CLOCK_DEAD
     - CLK_DEAD set
   * - LLACLK_ERR_NOT_LOCKED
     - LOCK clear where the sequence needs lock
   * - LLACLK_ERR_BAND_MOVED
     - locked on another band than the one required
   * - LLACLK_ERR_LOSS_NOT_FLAGGED
     - REF_LOST and HOLDOVER not seen within the loss
   * - LLACLK_ERR_SEARCHED
     - a band search ran where none may
   * - LLACLK_ERR_READBACK
     - CTRL does not read back as written

10.1 Power-Up
-------------

``llaclk_power_up(bus, timeout_us, report)`` checks ID, clears EVENTS and sets
CTRL.ENABLE with OUT_EN at 0, leaving OVERRIDE and CODE as they are. A part
that is already enabled is first disabled for 1 µs, so the controller starts
from RESET. STATUS is then polled once a microsecond until LOCK, CAL_FAIL or
CLK_DEAD is set or the timeout runs out.

10.2 Output Enable
------------------

``llaclk_output_enable(bus, report)`` sets CTRL.OUT_EN only while STATUS shows
LOCK, and reads CTRL back.

10.3 Band Override
------------------

``llaclk_band_override(bus, code, timeout_us, report)`` checks that the code
lies in 0 to 31 and that the part is enabled, clears OUT_EN, writes CTRL with
OVERRIDE and CODE, and writes CMD.RELOCK. It then polls until the loop locks.
The band must equal the code, and SEARCHES must not rise.

10.4 Reference-Loss Drill
-------------------------

``llaclk_reference_loss_drill(bus, loss_us, timeout_us, report)`` starts from
lock, notes the band and SEARCHES, clears EVENTS and removes the reference
through bus.reference. EVENTS.REF_LOST and STATE HOLDOVER must both be seen
within loss_us. The reference is restored after loss_us, and the loop must
lock again within timeout_us on the same band without a new search. The
reference is restored before the call returns, whatever the outcome.

10.5 Sequences on the Model and on the RTL
-----------------------------------------

The logic bench of the run of section 5 runs the four sequences, in the order
above, twice with the same compiled library: against the register model of
python/llaclk/registers.py, in which every write moves the z-domain model, and
against the RTL of llaclk_logic around the same model in Icarus, where every
access is an APB transaction. The power-up, the override to one code below the
band found and the drill with a loss of 5 µs use the tt tuning table of
tests/cases. Two reports agree when their status, state, band, SEARCHES, the
flags of STATUS, EVENTS and CTRL are equal and their times are within 2 µs.
The next table gives each sequence's status on the model and on the RTL, and
its band, SEARCHES and lock time as model / RTL.

.. generated: bringup

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 10 10 10 12

   * - sequence
     - register model
     - RTL
     - band
     - SEARCHES
     - lock (µs)
     - reports
   * - power up
     - LLACLK_OK
     - LLACLK_OK
     - 17 / 17
     - 1 / 1
     - 21 / 20
     - agree
   * - band override
     - LLACLK_OK
     - LLACLK_OK
     - 16 / 16
     - 1 / 1
     - 6 / 5
     - agree
   * - reference loss drill
     - LLACLK_OK
     - LLACLK_OK
     - 16 / 16
     - 1 / 1
     - 6 / 5
     - agree
   * - output enable
     - LLACLK_OK
     - LLACLK_OK
     - 16 / 16
     - 1 / 1
     - 0 / 0
     - agree

.. end of generated: bringup

11 Unmet Items
==============

No release is cut while a line stands in signoff/pending. The next table
lists every line, with its key and reason.

.. generated: pending

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - key
     - reason
   * - crossing_duty_stretch
     - stretch target only: at the crossings the gate bench's output duty cycle was 46.55 % at ss_passives_low mismatch sample 1 and 47.34 % at ff_hot_low sample 1, against 48 to 52 %; gate_pulse was met there (45.68 % worst against 40 %), and the duty miss is not mended
   * - loop_pulse_gain
     - the model bench's bandwidth and phase_margin use the pump's DC currents; the pulse runs measure the charge per cycle between detector errors of 50 and 100 ps (24 % above DC for UP at ss_hot on the schematic revision before the drawn tank), but the charge per cycle rises faster with the error at the balance point, where the loop locks, and with that slope bandwidth fails at ss_hot at both vtune extremes and phase_margin fails at its upper extreme; the pump's tail after each pulse is not traced; tt keeps 59.9 deg and ff_cold 62.3 deg with the pulse runs' currents (doc/notes/loop-ten-cycle-agreement.md, section 6)

.. end of generated: pending

The next table lists every row that the run of section 5 did not meet, with
the figure that judged it, its corner and its status.

.. generated: unmet

Every row was met in that run.

.. end of generated: unmet

Outside the pending list, the whole transistor lock has not been run to its
end on the extracted tank (section 7), and the phase noise plot has not been
redrawn from the run of section 5 (section 8).
