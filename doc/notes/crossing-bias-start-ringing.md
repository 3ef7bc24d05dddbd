# Bias bench stopped at ss and -40 C

## What failed

At the slow and cold crossing (ss, 1.14 V, -40 C, wcs passives) the bias bench stopped before it printed start_ok. Its settling measurement found the pump reference current 10 us after en rose again at 18.14 uA, outside 1% of its 17.95 uA operating point.

## Cause

The start-up deck ran with trapezoidal integration. After en rose at 15 us the pump reference and oscillator currents alternated from one time step to the next, between 17.76 and 18.14 uA, around the operating point. The same deck with gear integration settles in 187.5 ns and stays at 17.950 uA. With trapezoidal integration at a 0.2 ns step limit the alternation shrank to 0.2 nA, so it is trapezoidal ringing and not an oscillation of the block.

## Fix

The start-up deck of the bias bench uses gear integration. At the crossing the bench now reads start_ok 1 and 187.5 ns of settling (`signoff sim benches/crossings.toml bias --corner slow_cold`, schematic). At the CI corners it reads start_ok 1 and 153.2, 246.2 and 139.6 ns at typical, slow and fast (151, 245 and 139 ns with trapezoidal integration).
