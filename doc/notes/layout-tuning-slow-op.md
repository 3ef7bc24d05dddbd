# Drawn medium bank in the tuning bench at slow

## What failed

With the extracted medium bank in place of its schematic, the tuning bench ran at typical and fast but stopped at slow. ngspice reported "singular matrix: check node n.xbias.xr1b.nr1#i1" in the operating point of each of the twelve tank transients. Dynamic gmin stepping then found the operating point, but the bench treats any singular-matrix warning as a failed run. The same bench on the schematic bank at slow shows neither warning.

## Cause

The extracted netlist held four nets that no device touched, each tied to ground by a 1e15 ohm resistor that the extraction adds to a floating net. They were the dummy poly strips of the two sg13g2_fill_2 cells that sit under the decoder's vdd taps. A node held only by 1 fF of coupling and 1e15 ohm gives a pivot far below ngspice's pivot tolerance, so the operating point's first matrix is singular, and the node that ngspice names is only where its elimination stopped.

## Fix

The layout script copies the filler under its own name (medium_bank_filler) and drops its dummy poly, keeping the rails, taps and well. The extracted netlist now has no floating net, and the tuning bench at slow runs without a warning (`signoff sim signoff/pll.toml tuning --corner slow`, extracted bank: 2.617 to 3.452 GHz, band overlap 47.2%).
