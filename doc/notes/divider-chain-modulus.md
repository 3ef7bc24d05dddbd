# Divider chain modulus timing

## What failed

A cycle model of the chain showed that the 2/3 cells take their program bits during the first one to eight input periods after the rising edge of fb. A modulator clocked by fb changes m0..m4 in that same interval, so some cells would use the old modulus and others the new one, and no window after fb could be given.

A second problem came with range extension. When the chain went from three cells (ratios 8 to 15) to four (16 to 31), the fourth cell started from whatever state it had reached while it ran free, and the first four-cell period came out short.

## Fix

m0..m4 are taken into a register on the rising edge of cell 2's modulus output, which comes one input period before each rising edge of fb. The value sets the period that begins at the next rising edge of fb. The register has since moved to cell 3's modulus output, and the window in which the modulator may change m0..m4 is 2.8 ns after the rising edge of fb (see the note on the modulus window). Cell 4 is held in reset while the registered m4 is low, so that it starts from a known state.

## Limits

A step from 8..15 straight to 24..31 still loses 8 input periods in the first four-cell period. The modulator's range of 12 to 20 never makes such a step, and the chain bench checks 12 to 20, 8 to 16 and 17 to 31 on alternate periods.
