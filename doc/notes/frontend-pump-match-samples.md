# Pump matching misses 3% under mismatch

## What failed

The match bench holds out with a source, steps it down from 0.9 to 0.3 V and reads the pump's up, down and off currents at each level, with the bias cell and 30 fixed-seed mismatch samples at typical. With the replica at a quarter scale the worst up-to-down mismatch was 5.7%, and 13 of the 30 samples lay outside the 3% that the noise model assumes. Without mismatch the same bench reads 1.4%.

## Cause

Each sample's mismatch is mostly a fixed offset across the window, 1.8% rms at 0.6 V, on top of a systematic rise of about 1.5% towards 0.3 V. The offset comes from the replica loop. The down replica's ratio to the down source carries the mismatch of NMOS mirrors whose gates sit at about 0.4 V, close to threshold, and the matching amplifier's offset reaches the replica current through the 20 kohm load on rx.

## Fix

The replica now runs at half scale, 54 uA at trim 4, which halves both shares. The spread fell to 1.2% rms and the worst of 30 samples to 4.0%, with 4 samples still outside 3%, so the row stays open. Larger input pairs in the matching amplifier, a longer down mirror with more gate overdrive, and the systematic rise at 0.3 V are the next things to try.
