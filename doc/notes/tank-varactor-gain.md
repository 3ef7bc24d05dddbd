# Oscillator gain too high

## What failed

With 8 um x 1 um of gate on each side, the varactor gave 83 MHz/V at vmid against a plan of about 50 MHz/V.

## Cause

The tank swings about 0.4 V on each side, so the varactor sweeps through depletion and inversion every cycle and its effective capacitance changes more over the control window than a small-signal estimate suggests.

## Fix

The varactor is 5 um x 1 um a side, which gives 45 to 48 MHz/V at vmid over the corners. The gain is lower at vlo than at vhi (34 and 46 MHz/V at typical, 28 and 48 MHz/V at the fast corner). The loop model must take all three from the tuning bench rather than use one number.
