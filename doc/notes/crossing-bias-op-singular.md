# Bias operating point singular with ss devices and bcs passives

## What failed

At the crossing of ss devices with bcs passives (1.14 V, 125 C) the bias bench stopped in its operating-point deck. ngspice reported "singular matrix: check node xbias.r1a", and the bench treats a singular-matrix warning as a failed run. Dynamic gmin stepping then found the operating point, after the bipolars' temperature function had received NaN on the way.

## Cause

xbias.r1a is the middle of the bandgap's R1, between two rppd segments, and has a DC path through both. The first matrix of the operating point is numerically singular at this corner, as in the pump bench's gain deck (frontend-gain-deck-start note), and the node named is only where the elimination stopped.

## Fix

The operating-point deck sets rshunt=1e12, a 1 Tohm shunt on every node. The bias bench then meets bias_start and bias_settle at every crossing (255 ns of settling at ss_bcs, `make crossings`, schematic). At the CI corners its figures are unchanged, apart from the supply current with en low, which the shunts raise by about 0.03 nA (`signoff sim signoff/pll.toml bias --corner typ,slow,fast`).
