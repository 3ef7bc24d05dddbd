# Medium bank step against the schematic

## What failed

With the shields in place, the extracted bank gave a mean step of 9.45 fF at typical against 11.02 fF on the schematic, 14% less, and 34 fF more at code 0. A smaller step narrows the range that the medium bank adds to each coarse band.

## Cause

The step is the difference between the unit's on and off capacitance, and every femtofarad from a bottom plate to ground raises the off capacitance. In the first unit, plate_p ran on metal2 for 13 um from the series switch across the column's sixteen control lines to the plate, parallel to the vdd and off lines at 0.35 and 0.8 um. Its coupling to those two lines alone was 2.4 fF.

## Fix

plate_p now climbs to metal5 beside the switches and crosses the control lines there, and the control lines on metal2 no longer run beside it. plate_p fell from 7.1 to 6.3 fF of wiring with this move, and to 5.1 fF once the shields were placed 0.8 um from the plates (plate_n 4.2 fF). The step is now 9.83 fF at typical (10.96 fF slow, 8.69 fF fast), 10.8% below the schematic's 11.02 fF (12.20 and 9.82 fF). The rest of the difference lies mostly in the switch itself (0.75 fF between the series switch's plate_p and plate_n diffusion strips and their metal1) and in the shields. The schematic does not carry this wiring, so the loop's tuning figures with the drawn bank must come from the extracted netlist.

## Note

tank_n carries 27.1 fF of wiring and tank_p 17.6 fF, because tank_n runs in two outer spines and a bar below the units while tank_p has one centre spine. Both are fixed loads that no code changes, so they do not affect the steps.
