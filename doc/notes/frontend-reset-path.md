# Reset path at the bottom of its range

## What failed

With one sg13g2_dlygate4sd1_1 in the reset path, the lock bench measured a reset path of 0.508 ns at typical, at the bottom edge of the 0.5 to 0.8 ns range, so the fast corner would fall below it.

## Cause

The kit's sd1 delay cell adds only about 0.16 ns. The flip-flop's reset-to-output delay and the gates make up the rest.

## Fix

The reset path now runs through two sd1 cells in series, about 0.62 ns at typical with a light load. The sd3 cell alone gives 0.75 ns, and sd2 gives 0.56 ns.
