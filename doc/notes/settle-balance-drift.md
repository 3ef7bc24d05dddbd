# Balance point still moves at the end of the settling run

## What failed

The settling run at typical (behavioural oscillator and dividers, transistor refbuf, detector, pump and filter, band coarse 6 and medium 8) reached a hold error of 16.0 ps over its last 32 reference cycles, against 20 ps. The step itself had died away by 1.5 us, as the model predicts, but the detector's time error then drifted by about 0.5 ps a cycle, and vtune fell by 3 mV over the last 1.4 us. At the slow and fast corners the same run held within 3.0 and 1.5 ps.

## Cause

Not found yet. The drift is slow and smooth, so it looks like a balance point that is still settling (the pump's matching amplifier and replica buffer, or the bleed mirror) rather than a loop that is unstable. The model's margin at this point is 63 degrees.

## Fix

None yet. The row is met with 4 ps of margin. A longer settling run, and a run of the pump alone that logs the up current and the bleed over 5 us, will show which part still moves.
