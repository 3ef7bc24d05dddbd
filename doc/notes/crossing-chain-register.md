# Divider chain miscounts with ss devices and bcs passives

## What failed

At the crossing of ss devices with bcs passives (1.14 V, 125 C) the chain bench stopped in its deck at ratios 31 and 8 with 1.90 GHz of divider input. The chain gave one period of 8 and then one of 40 input cycles, and the run held only two periods of fb. The same deck run at lower divider inputs also miscounts: a ratio-31 period came out as 39 input cycles at 1.60 GHz, and as 32 at 1.70 and 1.815 GHz (half of the crossing's highest tank frequency, 3.63 GHz). The deck at ratios 20 and 12 at 1.90 GHz is met there, and the other three crossings and the CI corners meet every chain row.

## Cause

The register takes the next ratio on mod3's rise at the end of the ratio-31 period. p1, p2 and p4 then fall 0.48 ns later and p0 0.60 ns later. At 1.90 GHz p0 falls at 26.60 ns, with the first cell's clock2 edge at 26.596 ns and 0.10 ns before mod2 rises, and the first cell gives one output period of a single input cycle. At 1.60 GHz p0 falls 0.22 ns before clock2 and 0.33 ns before mod2, and the fb edge that should end the period does not come. Only the passives differ from the CI slow corner, where the divider-chain-speed note gives p0 0.7 ns of margin. The CML first cell and the divide-by-two use rppd loads and cmim coupling, while the register and the later cells are kit CMOS cells, so their timing moves apart with the passives. Turning the range extension off (p4) in the same cycle is the likely trigger, because the ratio-20 and ratio-12 deck passes. This was not simulated further.

## Fix

None yet. The case is listed in `signoff/pending` (chain-crossing-ss-bcs). The register's timing against the first cell and the range extension must be reworked, and the chain bench must then pass at this crossing.
