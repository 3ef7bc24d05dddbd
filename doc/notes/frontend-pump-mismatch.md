# Up and down currents 6% apart at the window ends

## What failed

After the matching loop was stabilized, the static sweep showed the up current 6.8% above the down current at out = 0.3 V and 5.9% below it at 0.9 V (typical corner). Later, at the fast corner, the up current was 3.2% high at 0.3 V, and at the slow corner up to 9% high at 0.9 V.

## Cause

Three effects, each at one end of the window:

- The complementary matching amplifier had a systematic offset of about 8 mV that changed sign with the common-mode level, because at each end only one input pair works. Through the 5 kohm load on rx this offset became a replica current error of 6%.
- At the fast corner, vbp sits near 0.75 V. With out at 0.3 V the PMOS input pair's common source was only a few millivolts above vbp, so the output device of that pair had no drain voltage.
- At the slow corner, with out at 0.9 V, the replica buffer could not source the whole down current, so vbuf sagged below out and the rx load drew extra current from the replica branch.

## Fix

The matching amplifier now compares rx with out instead of vbuf, and its load on rx is 20 kohm, so that 1 mV of offset is 0.2% of the replica current. The tails were cut to about 2.5 uA and the vbp capacitor raised to 4 pF to keep the loop stable. The input pairs are narrow and long (w=1u, l=1u for NMOS, w=0.5u, l=2u for PMOS), which moves each pair's common source away from vbp. The up source was doubled (w=6u, l=2u, 40 units) for headroom at 0.9 V, and the buffer's output PMOS was doubled as well. The static mismatch is now within 1.2% from 0.3 to 0.9 V at every corner with a bench reference current.
