# Divider chain at the corners' highest frequency

## What failed

The chain was shown only at 1.6 GHz of divider input. Driven at 1.9 GHz at the slow corner (ss, 1.14 V, 125 C), which lies 9% above half of that corner's highest tank frequency and 5% above half of the fast corner's, the modulus loop between the first two cells no longer closed within one input period (526 ps). The periods between edges of fb still came out right, because the modulus arrived one period late on every period, but the chain lost step after a reset. A change of p0 from 0 to 1 also came too late for the first cell, so ratio 31 after ratio 8 came out as 30.

## Cause

From the input edge, the CML cell's state crossed after 77 ps, its converter drove clock2 173 ps later, the kit flip-flop of cell 2 moved mod2 241 ps after that, and the first cell's minimum inverter took 127 ps more to drive its 24 um modulus gate, 618 ps in all. The register was clocked by mod2, and its flip-flop drove the first cell's 32 um program gate directly, so the new p0 arrived 0.58 ns after mod2, 47 ps before the edge at which the first cell swallows.

## Fix

| Change | Effect at the slow corner, 1.9 GHz |
|---|---|
| Modulus flip-flop of the CMOS cells built from transmission gates, its slave opened by the first cell's converter one gate ahead of clock2 | clock2 to the fall of mod2 134 ps instead of 241 ps |
| First cell's modulus inverter 4 um and 2 um instead of 1 um and 0.5 um | 64 ps instead of 127 ps |
| Converters at 0.5 mA with an 8 um mirror and a 2 um nmos in the first inverter | clock2 34 ps earlier |
| Register clocked by cell 3's modulus output, one output period of cell 1 earlier, with p0 through a kit buf_4 | p0 settles 0.7 ns before the first cell needs it |

The modulus now reaches the first cell's gate 105 ps before the next input edge at the slow corner. A cycle model of the chain confirms that a register clocked by cell 3 gives every modulus from 8 to 31 on alternate periods. The chain bench runs 1.90 and 1.25 GHz of divider input at every corner.
