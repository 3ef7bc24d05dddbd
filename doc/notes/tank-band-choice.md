# Centre band changed between fits

## What failed

At the slow corner the first fit chose coarse 3, medium 12 as the band that puts 3.125 GHz nearest vmid, and the refit after the band's own runs chose coarse 5, medium 3. The gain was measured at one band and reported against the other.

## Cause

The medium bank spans about three coarse steps, so several band pairs put 3.125 GHz within a few millivolts of vmid. A small change in the fit was enough to swap them.

## Fix

The band is chosen in the order of the band search. The coarse code is the one whose middle medium code (7) lands nearest 3.125 GHz at vmid, and the medium code is then the one that puts 3.125 GHz nearest vmid. The bench keeps the codes from the first fit for the refit, so the printed codes and the gain come from the same band. See also the note on the capacitance-to-frequency map.
