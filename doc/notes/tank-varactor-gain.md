# Oscillator gain too high

## What failed

With 8 um x 1 um of gate on each side, the varactor gave 83 MHz/V at vmid against a plan of about 50 MHz/V.

## Cause

The tank swings about 0.4 V on each side, so the varactor sweeps through depletion and inversion every cycle and its effective capacitance changes more over the control window than a small-signal estimate suggests.

## Fix

The varactor is 5 um x 1 um a side, which gives about 50 MHz/V at 3.125 GHz. The gain is lower at vlo than at vhi (about 36 and 50 MHz/V at typical), which the loop's model must take from the tuning bench rather than from one number.
