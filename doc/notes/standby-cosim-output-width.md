# Standby co-simulation hung at its first logic change

## What failed

The first standby deck ran its operating point and then made no progress. A 30 ps transient had not finished after a minute, and the deck that the bench ran for 6.7 us was stopped after 34 minutes with no waveform written.

## Cause

The co-simulation top had one output port of 35 bits. Decks with d_cosim and nothing else showed the pattern. With a 35-bit output, a bit at the top of the vector could change on a clock edge and the run went on, but a change of any bit further down (bit 24 or bit 31 were tried) hung ngspice at that change. A 5-bit output with a bit toggling on the clock ran, and so did the whole logic with only the top bit changing. The mechanism inside the d_cosim and Icarus interface was not found. A port wider than 32 bits is the suspect, because the interface passes vectors in words of 32 bits.

## Fix

`rtl/standby_top.sv` splits its outputs into a 15-bit port of logic levels and a 20-bit port for the behavioural chain's edge error. The instance in the deck still lists all 35 digital nodes in one vector, and d_cosim joins the ports in order. With the split, the 150 ns test deck ran in 29 s and the logic's messages and the divider's periods came out as expected. Keep every port of a co-simulation top at 32 bits or fewer.
