# Oscillator gain falling at the bottom of the control window

## What failed

The varactor was one pair of sg13_lv_nmos devices (rfmode=1, 5 fingers of 1 um x 1 um a side) with the gate on the tank and the channel on vtune. Over the control window the gain of the band that the search selects for 3.125 GHz fell from 48.8 MHz/V at 0.9 V to 7.3 MHz/V at 0.3 V at typical, and to 14.8 and 4.8 MHz/V at the slow and fast corners. With a delay of half a reference period, the phase margin at 0.3 V was 47.3 degrees at typical and 37.1 degrees at the fast corner, below the specification's 50 degrees.

## Cause

The tank sits at vdd through the coil's centre tap, so the gate of every finger sat at vdd. A finger's capacitance steps where vtune is about a threshold below its gate, which put the step near 0.75 V. The tank's swing of about 0.38 V a side spreads the step over roughly 0.5 V, which is not enough to cover the window. Below about 0.45 V the channel stays inverted for most of the cycle, so the capacitance hardly moves.

## Fix

The varactor is now three slices whose gates sit at different DC levels, so that their steps are staggered across the window. The top slice keeps its gate on the tank. The other two are coupled to the tank by cap_cmim and biased through rppd from a divider on the tank's common mode, so their steps sit about 0.18 V and 0.46 V lower. The divider draws 4.6 uA from the tank and has no path to vtune. The coupled slices' gates sit lower than vdd, so less gate current reaches vtune than before. With the tank at vdd and vtune at 0.3 V, a DC operating point gives 0.59 nA into vtune at typical, 0.18 nA at the slow corner and 1.9 nA at the fast corner, against 1.04, 0.32 and 3.3 nA for the old pair.

| Slice | Gate bias | Fingers a side (1 um x 0.85 um) | Coupling capacitor |
|---|---|---|---|
| top | vdd (tank) | 3 | none |
| middle | 11/13 of vdd | 1 | 0.3 pF |
| bottom | 8/13 of vdd | 2 | 0.6 pF |

The coupling capacitors are about 20 times the largest capacitance of their fingers, so the gates keep most of the swing. The 40 kohm bias resistors are at least ten times the gate's reactance at 3.1 GHz, so they take no noticeable Q from the tank. Their noise reaches the gates below a pole of 7 to 13 MHz, and a hand estimate puts it near -130 dBc/Hz at 1 MHz, well under the oscillator's own.

The table gives the gain of the band that the search selects for 3.125 GHz, in MHz/V at each vtune, and the least phase margin over those gains. The margin comes from the phase-domain model with the corner's measured filter and pump current and a delay of half a reference period.

| Corner | Band (coarse/medium) | 0.3 V | 0.45 V | 0.6 V | 0.75 V | 0.9 V | Least margin (deg) |
|---|---|---|---|---|---|---|---|
| typical | 6/9 | 29.5 | 35.1 | 38.2 | 36.3 | 31.8 | 62.2 |
| slow | 4/9 | 31.4 | 36.7 | 39.3 | 36.1 | 30.1 | 61.2 |
| fast | 8/8 | 24.4 | 32.8 | 37.7 | 36.8 | 33.9 | 61.2 |

The tuning bench gives these rows:

| Corner | Lowest frequency (GHz) | Highest frequency (GHz) | Least overlap (%) |
|---|---|---|---|
| typical | 2.736 | 3.566 | 49.6 |
| slow | 2.624 | 3.488 | 41.3 |
| fast | 2.833 | 3.632 | 55.6 |

The least margin over the window was 47.3, 57.2 and 37.1 degrees at typical, slow and fast with the old pair. At the slow corner the old pair's least margin came at its steepest point (50.2 MHz/V at 0.75 V on band 4/9), so the flatter curve helps there as well. The standby hold run is unchanged (15.6, 20.0 and 33.1 mV over 10 ms at typical, slow and fast), because the pump's buffer and switches set the droop, not the varactor.

## Attempts

| Fingers | Gain at 0.6 V | Result |
|---|---|---|
| 1 um x 1 um, same slices | 43.7 MHz/V at fast, about 47 MHz/V at typical from a large-signal C-V estimate | above the loop's design point of 40 MHz/V |
| 1 um x 0.85 um | 38.2, 39.3 and 37.7 MHz/V at typical, slow and fast | kept |

## Hazards

A slice of 0.5 um wide fingers with rfmode=1 stopped its C-V transient at the first time step, so every slice uses fingers 1 um wide and is sized by their count and length.

With 1 um fingers, one tank deck of the loop benches (typical corner, vtune 0.3 V) stopped at its first time step with "timestep too small" in the bias cell's bipolar. The same deck ran at 0.301 V, and with plain resistors in place of the rppd, so the start is numerically fragile rather than wrong. The bias bipolar reports a NaN temperature during gmin stepping in every tank deck, with the old varactor as well. If a tank deck stops in the same way, you should look at the bias cell's start before the varactor.
