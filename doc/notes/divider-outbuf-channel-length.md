# Output buffer stages at minimum length

## What failed

With the output buffer's receivers, second stage and output inverter at 0.13 um, the delay of each buffer spread by 3 to 5 ps (one standard deviation) over the mismatch samples, and widening a stage did not reduce the spread. Twice the receiver area gave a worse quadrature error, not a better one.

## Cause

The kit's mismatch model gives every device instance one random change of drawn length (2 nm standard deviation) and of width (4 nm), independent of the device's area, besides the threshold and mobility terms that shrink with area. At 0.13 um a 2 nm change of length moves the drive current and the threshold by more than the area terms do, so a wider device keeps the same relative spread, and `m` or `ng` does not average it either. Only a longer channel reduces it.

## Fix

The input pair, the receivers and the output stage of the buffer are drawn at 0.2 um. With the same circuit otherwise, that length took the standard deviation of the I-to-Q error at the receivers from 2.3 to 1.5 degrees, at the outputs from 2.9 to 2.4 degrees, and of the receivers' delay from 3.7 to 2.9 ps (eight samples each). A length of 0.3 um was too slow: the buffer's delay reached 400 ps and the duty cycle of the four outputs already spread from 49.8% to 51.0% without mismatch.

## Note

Sizing a device for matching in this kit means choosing its length first. A device split into separate parallel instances would average the length term, but that relies on the model's form rather than on a layout rule, so it is not used.
