# Divide-by-two range at the corners

## What failed

The divide-by-two must follow a 2.5 to 3.7 GHz clock at every corner. With 1.5 mA latches and a clock bias of 0.74 vdd it followed at typical, but at the slow corner (ss, 1.14 V, 125 C) its output swing fell to 0.07 V, so the buffers and the CML 2/3 cell stopped. At the fast corner (ff, 1.26 V, -40 C) a 2.5 GHz clock could not hold the latches, which ran free near 3.4 GHz.

## Cause

Each latch stacks a data pair, a clock pair and a tail of bias units. At the slow corner the data and clock devices need more gate voltage, and the tail was left with 0.13 V, in triode. At the fast corner the latches' own toggle rate is high, and the clock that reached the gates (62% of the tank swing through the coupling capacitors) was too weak to pull it down to 2.5 GHz.

## Fix

Each latch now runs at 1 mA (20 bias units) with 560 ohm loads and 20 um devices, so that every device of the stack is in moderate inversion. The clock bias is 0.8 vdd, and the coupling capacitors are 220 fF, which passes about 77% of the tank swing. The divide-by-two then follows 2.5 and 3.7 GHz at the slow, typical and fast corners.

## Later

The CML 2/3 cell followed the divide-by-two up to 1.6 GHz at the slow corner but not 1.75 GHz. The chain was then made faster, and the chain bench now runs it at 1.90 and 1.25 GHz of divider input at every corner (see the note on the chain's speed).
