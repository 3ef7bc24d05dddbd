# Boost edges moving the pump's bias

## What failed

Boost doubled the pump by dropping half of the set diode, so every mirror on nset and, through the matching amplifier, the up source on vbp had to settle to a new level at each boost edge. The boost edge rows judge the charge that an edge leaves on out over the next 100 reference cycles, beyond the steady charge of the state that follows it, against 4 fC. The pump bench's boost edge run (schematic, trim 4, out held at 0.6 V, up and dn both high for the reset path) gave for that pump:

| Corner | Start of boost (fC) | End of boost (fC) |
|---|---|---|
| typical | +699.9 | +246.6 |
| slow | +481.5 | +775.6 |
| fast | +766.6 | -54.2 |

With up leading dn by 1.54 ns, as at the lock run's balance point, the same run at typical gave -1.80 pC at the start and +2.87 pC at the end.

## Cause

In the boost edge run at typical, nset rose from 0.362 to 0.435 V over about 200 ns after boost rose and fell back in about 100 ns after it fell. vbp moved between 0.719 and 0.654 V over about 400 ns, because the matching amplifier's 2.5 uA tail slews its 4 pF and the gates of 90 PMOS units. The bleed and the down current follow nset, and the up current follows vbp. With equal pulses the bleed, which flows all period, outweighs the pulses, so both edges read positive. With up leading, the up current's lag dominates and leaves 2.9 pC at the end of boost, about 70 mV on C1.

## Fix

Boost no longer touches the set diode. Each output source has a copy on the same bias (20 down units on nset, 60 up units on vbp, 3 bleed units on nset) that runs whenever the pump is awake. The up and down copies have their own steering switches, driven by one-stage gates from up, dn and boost, which follow the detector while boost is high and dump into vbuf while it is low. The bleed copy joins out through its own switch and otherwise parks in a PMOS diode near 0.6 V. The mirrors, the replica and the matching amplifier therefore carry the same load in both states. Over the 100 cycles after either edge, sampled just before each pulse, nset moves by at most 0.48 mV, vbp by 0.22 mV, nb by 0.09 mV, pg by 0.02 mV and vbuf by 1.14 mV at any corner (boost edge run alone, schematic), against 76 mV on nset and 65 mV on vbp before.

Six variants were tried, each in the boost edge run alone on the schematic. The runs of variants 1 to 4 still had the looser step grid of the first boost edge runs (see Boost edge run lost in the step grid), which moves their figures by a few femtocoulombs.

| Variant | What was left | Start of boost at typical (fC) |
|---|---|---|
| 1. Copies joined to the main sources' switch nodes by boost-driven switches | The shared switches carried twice the current in boost, so the switch nodes moved by 45 to 123 mV at slow and coupled 1.1 mV into nset and 1.4 mV into vbp | +11.5 |
| 2. Copies with their own steering, the bleed copy's switch driven through an AND gate | The bleed copy reached out about 0.2 ns after boost's edge, and its switch's gate charge reached out too | +5.2 |
| 3. The bleed copy's join switch driven by boost itself | The join switch's gate put about 2.8 fC on out through nbs at each edge | +6.3 |
| 4. A half-width dummy switch on boostb at nbs | The bleed copy's current step moved vbuf by 4 mV for about 50 ns at slow, and each pulse carried the error onto out (+5.5 fC at slow) | +3.6 |
| 5. The bleed copy parked in a PMOS diode (w=6u l=1u) instead of vbuf | Every figure within 2.6 fC | +0.72 |
| 6. boostb from an inv_4 instead of an inv_1 | The same, with the copies' gates closer in step when boost changes during a pulse | +0.49 |

Variant 6 is kept. The pump bench (schematic) gives:

| Corner | Start of boost (fC) | End of boost (fC) |
|---|---|---|
| typical | +0.49 | +1.05 |
| slow | -0.47 | +0.92 |
| fast | +2.47 | +0.96 |

The boost ratio is now 2.00 at every corner, against 1.93 before. The copies' off switches on out raise the hold drift at 125 C at fast from 19.3 to 24.8 mV, within its 30 mV.

Note that the run moves boost half a period away from the pulses. With up leading dn by 1.54 ns the run gives +1.07 fC at the start and +2.84 fC at the end at typical. When boost changes 0.2 ns into the pulses, as a register on the reference edge may drive it, the run gives -7.5, -8.9 and -6.6 fC at the start and -2.4, -5.9 and +2.2 fC at the end at typical, slow and fast (boost edge run alone, schematic). The copies' steering switches then change in the middle of a pulse, about 0.1 ns after boost, and not exactly together. This case is not yet covered by a row.
