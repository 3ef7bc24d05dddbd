# Ten-cycle charge over its limit after the pump was made stronger

## What failed

After every pump current was raised 1.56 times for the 0.8 MHz loop, the cycles bench's mean net pump charge over the ten judged cycles read -12.1, -6.3 and -13.3 fC at typical, slow and fast (clean-clone run of the commit that wakes the core with kick capacitors), against 10 fC. The run before the change gave -9.03, -5.11 and -9.37 fC.

## Cause

The judged cycles still carry the whole-loop oscillator's frequency error from the start run (lock_frequency reads 90.0, 213.8 and 113.5 ppm in the same run), so the loop is correcting a frequency step while it is judged. The same correction takes charge in proportion to the pump's slope, so the stronger pump moved the figure past the limit without any change in the detector, pump balance or filter. The cause to remove is the release transient (design review finding 55), not the pump current, which the 0.8 MHz loop needs.

## Fix

None yet. lock_charge and lock_frequency are listed in `signoff/pending` with these figures until the start run releases the loop with the oscillator at its steady frequency.
