# Output buffer duty cycle

## What failed

The first output buffer drove a fixed-threshold inverter from the self-biased receiver. Under mismatch the duty cycle spread from 46.3% to 49.7%, and the quadrature error reached 17.8 degrees, because the receiver's output edge is slow (about 5 mV/ps) and any difference between the receiver's bias point and the next inverter's threshold turns into a large time shift.

## Fix

The receiver output is AC-coupled into a second self-biased inverter, so that no fixed threshold meets a slow edge. The output stage's NMOS is wider than the usual half of the PMOS (9 um against 14 um) to bring the nominal duty cycle to 50.0%. The duty rows are now met over the 30 samples (49.6% to 50.7%).

## Note

The nominal duty cycle moves by about 0.4% for each micrometre of output NMOS width. Retune it if the load on the buffer changes.
