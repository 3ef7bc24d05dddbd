# Bias flicker dominates the oscillator's noise

## What failed

The noise run at typical (band coarse 6 and medium 8, lock at 0.474 V) put the integrated jitter at 1.59 ps against the specification's 1.5 ps. The tail and its bias gave 1.32 ps of it (69% of the variance), against 0.36 ps for the whole oscillator in the jitter budget. It is flicker noise upconverted into 1/f^3 phase noise. The cross pair and the coil each gave under 0.1 ps.

## Cause

The tail mirror copies a 100 uA diode into 164 fingers at trim 4, so every noise current at the diode's gate reaches the tail 41 times larger. The mirror gate had no filter. Of the tail's flicker current, 92% came from the bias block (its bandgap mirror xgb and xga and its amplifier xa1 and xa2), 8% from the mirror diode, and 0.2% from the tail's own fingers. The tail current moves the oscillation frequency by -21.6 MHz/mA at the lock voltage, measured by stepping the tail trim by one code each way.

## Fix

An RC now sits between the mirror diode and the tail gates in vco_core: xrfilter (rppd, 200 kohm) and xcfilter (cap_cmim, 4 pF), with the tail gates' own capacitance. The .noise run shows the resistor's own noise at the tail gates half down at 90 kHz, so the corner lies above the 60 kHz that was aimed at.

The noise model used to fit each device's flicker at 1 and 10 kHz and extrapolate it as 1/f to every offset. It could not see a filter whose corner lies above 10 kHz, and it gave 1.51 ps with the filter in place (1.04 ps from the tail and bias). The baseband .noise now runs at five points a decade from 1 kHz to 100 MHz at every bias point. Each device's spectrum is split into a low-frequency part and a white floor, and each group's upconverted density is interpolated on log axes between the simulated points. The wider sweep adds an estimated 35 s to the oscillator .noise deck, whose 72 runs each begin with their own operating point.

## Result

The noise steps were run at typical at coarse 6, medium 9 and 0.678 V. The table gives the tail and bias group by device, with the figure that the former 1/f law gives from the same 1 kHz values.

| Devices | Jitter (ps) | With the 1/f law (ps) |
|---|---|---|
| Filter resistor xrfilter | 0.66 | 0.14 |
| Bias block | 0.51 | 1.00 |
| Mirror diode | 0.12 | 0.29 |
| Tail and trim fingers, trim switches, footer | 0.08 | 0.05 |
| Tail and bias group | 0.84 | 1.05 |

The integrated jitter is 1.30 ps against the specification's 1.5 ps. When only the model is rerun on the earlier run's pump and filter data, the total is 1.38 ps, so the rest of the drop comes from the pump as it now stands (0.48 ps against 0.65 ps).

At 0.63 MHz, near the loop bandwidth, the bias block's part of the tail current lies 10 dB below its 1/f law, which is less than a single pole at 90 kHz would give. The filter resistor's thermal noise is white at the tail gates below the corner, and it now gives 71% of the group's density there. Above the corner both fall with the square of the filter capacitance, so a larger xcfilter is the way to lower the group further. A larger capacitor must still settle within the 16 WAKE cycles after standby.

The white part of the tail current at baseband is not carried through the measured tail gain. Only its part through the impulse sensitivity is counted.
