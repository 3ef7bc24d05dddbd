# Modulus change window

## What failed

The time after the rising edge of fb in which the modulator may change m0..m4 was an estimate, given as 3.5 ns in the divider chain's netlist and as 4.0 ns in the modulus register's RTL. Neither had been measured. With the register now clocked by cell 3's modulus output, which the chain needs at 1.9 GHz (see the divider chain note on the highest frequency), 4.0 ns is longer than the chain allows at ratio 8.

## Measurement

The chain bench now measures the window at every corner. It takes the time from each rising edge of fb to the next rising edge of the register clock (cell 3's modulus output) in the ratio 8 periods at 1.90 GHz, and subtracts the register's setup time. The setup time comes from a deck of four copies of the register, whose data move 450 to 0 ps ahead of the clock in 30 ps steps, rising and falling. A bit counts as taken while its clock-to-output time stays within 10% of that at the widest margin.

| Corner | Register clock after fb (ps) | Setup (ps) | Window (ns) |
|---|---|---|---|
| Typical | 2911 | 52 | 2.86 |
| Slow | 2985 | 79 | 2.91 |
| Fast | 2835 | 24 | 2.81 |

## Fix

The least window over the corners, 2.8 ns, is the one figure for the modulator's timing. The fast corner, not the slow one, sets it, because the register clock passes through three cells and its delay grows more towards the slow corner than that of fb. The modulator changes m0..m4 about 0.4 ns after fb at typical, well inside the window.
