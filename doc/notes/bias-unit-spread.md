# Bias unit current moved with the supply

## What failed

The first netlist set the master current from the vmid tap of the supply ladder across a 12 kohm rppd. The bias unit then carried 43.2 uA at the slow corner and 58.5 uA at the fast corner, against 50 uA at typical (-14% and +17%).

## Cause

A tap of the supply ladder follows the supply, which is 5% low at the slow corner and 5% high at the fast corner. The rppd sheet resistance is 10% high at the slow corner and 10% low at the fast corner. Both errors point the same way at each corner, so they add.

## Fix

The master current now comes from a current-mode bandgap. Each branch carries Vbe/R2 plus dVbe/R1, with an 8:1 pair of npn13G2 transistors and both resistors in rppd of the filter's width. R2 is 7.6 times R1, which keeps the unit current flat over temperature within 1.3% at typical process.

The unit current is now 50.1 uA at typical, 45.8 uA at slow and 55.5 uA at fast (-8.7% and +10.7%). The supply no longer moves it (0.3% over 1.14 to 1.26 V). What remains is the rppd sheet spread. It cannot be removed without a trim or an external resistor, because every voltage on chip that does not follow the supply gives a current that scales as 1/R.

Pump current times R1 holds within 2.6% at typical, slow and fast, because the pump reference is a copy of the same 1/R current.
