# Lock after a wake later than 5 us

## What failed

In every wake case of the logic testbench, lock rose 5.04 to 5.09 us after the standby pin fell. The bench polled lock once a microsecond and so printed 6.0 us. The timer was loaded on the edge that saw the request, but it ran for 500 reference cycles, the relock row's whole 5 us, and the request takes two to three cycles through its synchroniser.

## Fix

After a wake the timer now runs for 450 cycles (WAKE_RELOCK_CYCLES) from that edge, the model's worst relock of 4.43 us at the slow corner rounded up. The 500 cycles after a search are unchanged, because that close starts from a preset tap without boost. The bench times the rising edge of lock, and finds it 4.59, 4.58, 4.54 and 4.54 us after the request in the wakes after 1, 2, 17 and 1,050,000 cycles of standby.

## Lock against the plant's relock

The bench also checks that lock never rises before the plant has relocked, judged as in the relock model (the frequency averaged over the 64 reference cycles that end at each edge, within 10 ppm from then on). It takes the frequency from C1's voltage alone, against the value that C1 holds in lock, because the pulses through R1 carry the modulator's pattern, up to about 80 ppm over 64 cycles at FRAC 0x4CCD, while C1 stays within about 1 ppm.

With the held modulus the plant relocks 4.47, 3.72, 3.69 and 3.67 us after the request in the four wakes, so lock comes 0.12 to 0.87 us after it, and no check fails. The first wake leaves the least margin. Note that the margin depends on where the modulator and the oscillator stood at the wake. In a run with the planted wake-fraction fault, whose wakes start from other phases, the first wake took 4.80 us and lock came before it. The relock model does not carry the RTL's first divider periods yet, so its 4.43 us does not cover every start, and the timer must be chosen again from that model once it does.

## Timer after the fixed first modulus

With INT + 1 for the first two periods after a wake, the relock model's worst case over the three corners is 4.49 us (slow, from 0.3 V). The timer stays at 450 cycles (4.5 us), that worst case rounded up, which leaves no further margin over the model. Lock rises 4.59, 4.58, 4.54 and 4.54 us after the request in the testbench's four wakes, and the plant relocks 4.20, 4.50, 4.40 and 4.36 us after it, so no check fails.

A timer of 470 cycles (0.2 us over the model) was also run. Lock then rose 4.74 to 4.79 us after the request, and the later wakes held other modulator states (held outputs -2, -1, +1 and -1 against -2, -1, -1 and +1). The plant relocked 4.99 and 4.76 us after the request in the third and fourth wakes, so lock came before it and the testbench failed twice. The former logic, with the held register, fails the same third wake at that timer. The plant is slower than the relock model in general (note "Plant of the logic testbench slower than the relock model"), so the testbench's check passes or fails with the states that its wakes happen to hold, and no timer inside the 5 us row covers every state of the plant.
