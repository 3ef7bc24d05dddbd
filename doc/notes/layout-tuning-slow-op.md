# Drawn medium bank in the tuning bench at slow

## What failed

With the extracted medium bank in place of its schematic (a copy of signoff/pll.toml with a [[cell]] layout key for medium_bank), the tuning bench ran at typical and fast but stopped at slow. ngspice reported "singular matrix: check node n.xbias.xr1b.nr1#i1" in the operating point of each of the twelve tank transients, after warnings that the rppd resistors xr1a and xr1b of the bias cell were driven past their vmax. Dynamic gmin stepping then found the operating point, but the bench treats any singular-matrix warning as a failed run. The same bench on the schematic bank at slow shows neither warning.

## Cause

Not found. The bank's extracted netlist changes no DC path (it adds only wiring capacitors), so the likely cause is a different Newton path through the operating point, which passes the bias resistors outside their model's range at the slow corner.

## Fix

Not fixed. The drawn bank is not yet returned to the loop's configuration. When it is, the bias cell's operating point at slow must be made robust (for example with a node set on the bias loop), rather than the check on singular-matrix warnings being relaxed.
