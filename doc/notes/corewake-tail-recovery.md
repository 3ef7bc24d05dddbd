# Oscillator tail short after a wake

## What failed

The corewake bench woke the core from the standby operating point and found it short of a run that never slept at the divider's release, 160 ns after en. With the 1u bypass held for about 70 ns, `make corewake` gave a tail current of 93.1, 88.0 and 96.3% and a frequency 1707, 1059 and 1086 ppm high at typical, slow and fast, against 99 to 101% and 100 ppm. The same bench through `signoff sim` at typical, with the drawn medium bank's extracted netlist, gave 92.96%, 1765.5 ppm and a start of 37.56 ns.

## Cause

In standby the footer is open and the tail's source floats up, so its channel empties. When the footer closes, the tail and its trim fingers take 768, 886 and 712 fC from the gate line at typical, slow and fast (trim 4), about 4.6 fC a finger at typical. This was measured with the gate line held at each corner's awake level by a source. The gate line is 4 pF of filter capacitor and about 5.6 pF of tail gates, so it falls by about 80 mV. The 1u bypass refilled it from the diode with a time constant of 20 to 28 ns, and what was left when the bypass opened recovered through 200 kohm over microseconds.

The comparison itself carried a second error. The run that never slept started from an operating point with 0.4 V across the tank. The off units of both banks keep their plates only through shunt devices that pull up to about vdd - Vt, and the kick left those plates at 1.26 to 1.31 V, against 1.06 to 1.10 V after standby (typical, corewake bench with the kick-capacitor variant below, at 155 to 171 ns against 60 to 70 ns). With the tail current within 0.13%, the wake still read 400 to 700 ppm low.

## Fix

The filter capacitor stays wired to the tail gates. Four capacitors from the gate line are kicked from 0 to vdd as the footer closes and hand the gates the channel charge of their own fingers (0.47 pF for the 120 fixed fingers, 42, 84 and 169 fF for the trim sections, each driven only when its trim bit is set). The diode then trims only the rest. The bypass is 8u, with a 4u dummy on the gate line that takes back its charge as it opens, and its delay is 1.25 pF, so it opens about 90 ns after en at typical and 115 ns at slow. The drivers are tri-state cells that let go of the capacitors when the bypass opens, so that the awake core sees only their floating plates.

The run that never slept now starts with en high and the tank at rest, kicked by 10 mV across it, with the bypass delay discharged so that the gate line is held at the diode while the oscillation builds up. Both runs are read over the same window, 155 to 165 ns after en in the wake run. The plates of the off units creep up under the oscillation (by about 0.04 V over 100 ns), so the two runs must be read after about the same time of oscillation.

## Variants

The first five variants kept the filter capacitor off the gate line through the wake. They were judged on a deck of the core alone with its tank nodes at vdd (no oscillation), from the same standby operating point, where the baseline read 92.5% at 160 ns at typical against 92.96% in the corewake bench. The table gives the tail current at 160 ns against the awake operating point.

| Variant | Typical | Slow | Fast |
|---|---|---|---|
| Filter capacitor behind a 1u switch from en's rise until the bypass opens, 1u bypass | 98.78% | 97.12% | 99.52% |
| 4u bypass, 2u switch | 99.81% | 99.69% | 99.92% |
| 4u switch and a 2u dummy on the capacitor | 99.96% | 99.79% | 100.11% |
| Bypass delay 1.45 pF | 99.97% | 99.87% | 100.13% |
| Bypass delay 1.25 pF | 99.97% | 99.86% | 100.13% |

The last of them met the tail row in the corewake bench (99.94, 99.92 and 100.51%, with the kicked reference), but the run that never slept moved by 308 ppm at typical (3.11373 to 3.11469 GHz). Behind the switch's 500 ohm the capacitor no longer shunts the tail gates at twice the oscillation frequency, so their ripple grew from 3.2 to 7.2 mV peak to peak and the tail current's from 0.44 to 0.70 mA. That changes the awake operating point, so the capacitor must stay on the gates.

| Variant | Core alone at 160 ns | corewake bench, kicked reference | Tuning bench at typical |
|---|---|---|---|
| Kick capacitors through 10 kohm, 4u bypass and 2u dummy | 100.27, 100.32, 100.29% | not run | not run |
| Kick capacitors through 2 kohm, 8u bypass and 4u dummy | 99.95, 99.83, 100.09% | 99.87, 99.78, 100.40%, -433, -400, -666 ppm, start 9.2, 17.8, 6.3 ns | fmax 3.52781 GHz against 3.52831, vtune at the centre 0.5812 V against 0.5694 |
| Tri-state drivers, no resistor (kept) | 99.99, 99.85, 100.15% | see below | unchanged, see below |

Through 10 kohm the kick arrived over about 8 ns, after the diode had already supplied much of the charge, and the excess was still 0.4 to 0.7 mV on the gates when the bypass opened. Through 2 kohm, held by their drivers, the capacitors added 0.77 pF to the gates at the scale of the core's own start, so the tail current in the tuning bench's runs rose by 0.28% and its frequencies moved by up to 142 ppm.

## Result

The corewake bench through `signoff sim` on the schematic with the drawn medium bank's extracted netlist, at its 20 ps step (note "Oscillator wake bench too slow for CI" gives the 6.4 ps runs it was checked against):

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Tail current at the release | 99 to 101% | 99.997 | 99.970 | 99.998 |
| Frequency at the release | within 100 ppm | -3.56 | 3.78 | 3.23 |
| Start | at most 100 ns | 9.10 | 17.8 | 6.18 |

The former core in the same bench reads 92.82%, 2243 ppm and 38.2 ns at typical, 87.54%, 1519 ppm and 55.1 ns at slow, and 95.71%, 1892 ppm and 27.3 ns at fast. Its frequency is further off than with the kicked reference, because the kick's bank error no longer offsets part of the tail's.

With the filter capacitor made 10 times larger (40 pF, in a copy of the core that is not kept), the bench at typical reads 100.03%, -11.0 ppm and a start of 8.92 ns, because the kick returns the channel charge whatever the capacitor's size, and the residue that the bypass must trim is a smaller voltage on the larger capacitor.

The tuning bench at typical, before and after, gives fmin 2.7279 GHz in both, fmax 3.52831 and 3.5283 GHz, the least overlap 54.61% in both, vtune at the centre 0.5694 and 0.57 V and a tank current of 3.921 mA in both. The core draws 4.735 and 4.736 uA with en low.

The model bench at typical gives 1.02203 ps for the tail and bias group (`jitter_oscillator_tail_and_bias_ps`) and 1.32662 ps in all (`jitter_ps`), against 1.02385 and 1.32869 ps before.
