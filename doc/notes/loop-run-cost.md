# Whole loop is too slow for a CI run

## What failed

The ten-cycle run on the whole transistor loop did not finish within signoff's 30 minutes at typical. Its first version held the detector in reset for 25 ns, ran 45 ns to find the divider's edges and 131 ns more for the cycles, at 6.4 ps steps.

## Cause

The whole loop costs 36 to 50 ms a time step on one core (PSP devices, the bias block's bipolars and the modulator's co-simulation), against 10 to 17 ms for the tank alone. While the detector was held in reset, the bleed also pulled vtune down by 200 mV through R1, so the judged cycles started far from lock.

## Fix

The start run is 20 ns, the detector is released 3 ns before the second reference edge, the band search runs 7 ns transients, and the cycles bench has 50 minutes. The 2 us run after a phase step needs about 312,000 steps, or 3 to 4.5 hours at typical, so it is `make loop-full` and not part of CI.

## KLU on the whole loop

The KLU solver in place of Sparse ran 10 ns of the typical whole loop in 11% less time, with the same time points and waveforms within a few microvolts. In the cycles bench at the slow corner, though, the start run stopped on a singular matrix (at hold, the clock buffer's dummy tail gate and the oscillator's source), which fails the bench. The whole loop therefore keeps the Sparse solver, as the tank and divider decks do.
