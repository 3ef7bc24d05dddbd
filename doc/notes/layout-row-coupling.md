# Medium bank steps at the top row

## What failed

The first drawn array placed the rows at a 6.0 um pitch, with 0.7 um between the metal5 bottom plates of adjacent rows. On the extracted netlist the bank bench at typical gave steps of 9.95 to 9.99 fF for every unit except the two in the top row (units 7 and 14), which gave 9.79 and 9.76 fF. The DNL was 0.018 LSB, far inside 0.5 LSB, but the top row was loaded differently from the others.

## Cause

Each bottom plate coupled to the plates of the rows above and below (0.3 fF each even at a 1.1 um gap). The row above holds the next unit up, which is still off when a unit is switched on, so its plate floats at the RF frequency and reaches the tank through its own MIM. An interior unit therefore gains a little extra capacitance from its upper neighbour when it switches on, and a unit in the top row has no such neighbour.

## Fix

A grounded metal5 shield (0.5 um wide, tied to vss through the vss bus line of each column) now runs between the rows and outside both end rows, and the row pitch is 7.4 um so that each plate is 0.8 um from its shield. Every plate now sees the same ground above and below. The spread of the steps fell to 9.79 to 9.85 fF and the DNL to 0.0036 LSB at typical (bank bench, extracted). The shield costs about 2% of the step against a layout without it (10.05 fF at a 7.0 um pitch with no shield).
