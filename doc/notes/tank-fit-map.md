# Capacitance-to-frequency map missed the centre band

## What failed

At the slow corner the first fit put 3.125 GHz at 0.69 V for coarse 5, medium 7, and the refit after that band's own runs put it at 0.74 V. A fit drawn only through the end codes (0, 0 and 15, 15) missed the band's measured frequency by 13 MHz, which is more than one medium step.

## Cause

The fit assumed that 1/f^2 is linear in the bank capacitance from .ac, with one offset for each vtune. Two effects break that. The large-signal capacitance of the banks and core does not follow the .ac value exactly across the range, so the map bends. The varactor's share of the tank also changes from band to band, because the swing and the total capacitance change, so its effect is not a pure offset. The check run at the middle code hid this, because the fit already held runs at that code.

## Fix

The map is now 1/f^2 = a(vtune) + b(vtune) Cbank + e Cbank^2. The bench runs the end codes and the middle code at 0.3, 0.6 and 0.9 V and the middle code at 0.45 and 0.75 V, and checks the fit at a code it has not seen (coarse 4, medium 10). On the slow corner's runs the map predicts the centre band within 0.5 MHz.
