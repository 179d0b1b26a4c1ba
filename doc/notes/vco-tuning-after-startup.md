# VCO tuning after start-up

## 1 Start state

Every oscillating deck starts at its DC operating point with en already high, so the tail gate filter's bypass has timed out before the run begins. The 32 pF tail gate then keeps whatever the starting swing couples onto it, and the 1 MΩ resistor cannot restore it within a run of tens of nanoseconds. A real start-up leaves the gate at the mean of the mirror's gate, because the bypass holds the two together while the swing builds. The tank's common mode also falls from the balance point (mid-supply) to about 0.7 V as the swing builds, which steps the bank's switch nodes through the unit MIMs, and their 53 kΩ feeds restore them only over some 50 ns.

The vco module now finds a start state once for each corner and process (vco.start_state), from short runs at code 16 and 0.9 V. The first run starts at rest, and its correction is scaled and shifted (vco.REST_GATE_GAIN and the three constants beside it) because the tank's common mode falls from mid-supply in that run alone, and later runs correct the start by their own offset until the settled mean of the tail gate lies within 0.5 mV of the mirror's, and the tank's common mode within 5 mV of the start. Every deck that runs the oscillating tank starts the tail gate there with .ic, and the tank at that common mode where the deck sets the tank itself. These are the vco bench and every user of vco.oscillation (the model's tuning table, the band search and Kvco, the pump bench's tank and the holdover bench), the oscillator decks of the noise module, the vtune port deck of the blocks module, the pump bench's spur deck and the whole-loop deck. The model bench's start-up run keeps its real start from en.

## 2 Check against a real start-up

The review of this revision reported every tuning point 3.3 to 4.6 MHz low at tt, ss_hot and ff_cold against the tank after a real start-up. One real start-up at tt, code 16 and 0.9 V, of the circuit before this repair (en rising at 50 ns, the bypass opening at 2.14 µs, 4.5 µs in all, build/tank/exp/st_tt) settled at 2.39777 GHz by 1.5 µs and stayed there to 4.5 µs, with the tail gate 0.02 mV below the mirror's gate. The vco bench's run at the same point (`signoff sim signoff/llaclk.toml vco --corner tt --out build/tank/before_tt`) gave 2.39728 GHz. The bench therefore read 0.49 MHz low at tt, which has the sign the review reported but not its size.

With the repaired bank, each corner was run three ways at code 16 and 0.9 V: the bench's oscillation deck from rest, the same deck from the start state, and a real start-up of 2.45 µs (build/tank/exp/compare.py into build/tank/exp/fin_tt, fin_ss and fin_ff, schematic). The bypass opened at 2.14 µs at tt and 1.64 µs at ff_cold. At ss_hot it had not yet opened at 2.45 µs, so that run ends with the gate still tied to the mirror. The next table gives the results.

| corner | from rest (GHz) | from the start state (GHz) | real start-up (GHz) | rest minus real (MHz) | start state minus real (MHz) |
|---|---|---|---|---|---|
| tt | 2.394302 | 2.396449 | 2.396005 | −1.70 | +0.44 |
| ss_hot | 2.319215 | 2.320465 | 2.320225 | −1.01 | +0.24 |
| ff_cold | 2.446479 | 2.450213 | 2.449387 | −2.91 | +0.83 |

From rest the tail gate's settled mean sat 1.78 mV (tt), 0.84 mV (ss_hot) and 2.45 mV (ff_cold) below the mirror's, and from the start state within 0.04 mV of it, against −0.02, 0.00 and −0.09 mV after the real start-up. The start states found were 0.6142 V on the tail gate with 0.699 V of common mode at tt, 0.6804 V with 0.644 V at ss_hot, and 0.6019 V with 0.749 V at ff_cold.

## 3 Remaining difference

From the start state the bench reads 0.2 to 0.8 MHz high. The tail gate and the common mode agree with the real start-up, so the rest is the bench's 16 ns settle, over which the varactor feeds and the slowest bank nodes are still moving by up to about half a megahertz. That is about 3 to 12 mV of vtune at the lock point's Kvco. The start state is found at code 16 alone, so at the other codes the tail gate's mean lies up to 0.33 mV from the mirror's (vco bench figure tail_offset_mv, ff_cold).
