# Settling run drifts until 3.45 us at typical

## What failed

The settling run now lasts 4 us and prints drift_ps, the move of the detector's time error over its last microsecond from a straight line through it. At typical it read 25.6 ps against a limit of 5 ps, while the hold error over the last 32 cycles was 0.79 ps.

## Cause

The step had died away by 1.0 us, at 1447 ps. The time error then rose, slowly at first and faster later, to 1472 ps at 3.2 us and 1488 ps at 3.45 us, while vtune fell by about 2.5 mV to a cycle mean of 0.4691 V. At 3.40 us vtune turned and rose by 5 mV over 200 ns, back to 0.474 V, and from 3.55 us to 4 us the time error held at 1487 to 1488 ps. A balance point that moves 41 ps later needs about 0.44 uA more net down current, and that current stopped within about 100 ns. The run of the pump, filter, bias and receiver with a fixed detector input (settling drift searched for in the pump and bias) found nothing in those blocks that moves by more than 8 nA, so the moving part is in the behavioural oscillator and dividers or in the integration of this run. The run saves only ref_clk, fb and vtune, so it cannot say which.

## Fix

None yet. The hold window at the run's end no longer shows the drift, so drift_ps is the row that guards it. The next run must save the behavioural phase, C1's voltage and the pump's output current, and repeat the last microsecond with a tighter relative tolerance to tell a circuit effect from a numerical one.
