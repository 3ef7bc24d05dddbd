# First feedback edge after a wake far from the balance point

## What failed

The logic testbench records the first paired time error after each wake. With the divider restarted from the held modulus register, it lies at -1.52, -0.94, -1.07 and -1.10 ns in the wakes after 1, 2, 17 and 1,050,000 cycles of standby (INT 15, FRAC 0x4CCD). The plant's balance point is 1.53 ns, so the first edges come 2.6 to 3.1 ns early.

## Cause

The modulus register keeps INT plus the modulator's last output through standby, and the chain loads the value present at rst_div, so the first two periods after the release run at INT - 3 to INT + 4 depending on where the modulator stopped.

## What was tried

From the rise of rst_div until the first edge of fb after the release, the divider domain presented INT + 3 (31 at most) instead of the register. The first paired errors became 1.38, 1.31, 1.84 and 1.78 ns, within 0.31 ns of the balance. The second paired edge then lay about 1.8 ns later (3.1 to 3.6 ns), because the chain runs two periods at the presented value, and the loop had to pull that phase in through boost and past its end. The plant's relock to 10 ppm, counted from the wake request, moved from 3.67 to 4.47 us with the held modulus to 4.24, 4.78, 4.86 and 4.79 us, and one wake of a run with the planted wake-fraction fault took 5.06 us. Lock, which rises 4.54 to 4.59 us after the request, then came before the plant had relocked in three of the four wakes. Shortening the third period by two or four input periods brought the edges back towards the balance, but relock took 5.6 to 6.0 us in the same wakes.

## Decision

The offset was not kept, and the divider again restarts from the held modulus register. A first edge near the balance does not by itself give a faster relock, because what matters is the phase that the loop has left to pull in when boost ends. The testbench prints the first and second paired errors of every wake, and the worst distance from the balance as first_edge_ns, but does not count them as failures. The offset, if any, must be chosen from the relock model once it takes the RTL's first moduli and the divider's release delay (about 1 ns, not in the plant), and judged on the relock time rather than on the first edge.

## Fixed modulus from the relock model

Once the relock model took the RTL's first moduli and release delays of 0 to 1.5 ns, it gave a worst relock of 5.28 us at slow with the held register and 4.49 us with INT + 1 for the first two periods, against 4.67 us with INT and 4.69 us with INT + 2 (relock note "Relock with the divider's first periods after a wake"). The divider domain therefore presents INT + 1 (31 at most) from standby entry until the first fb edge after the release, and the register from then on, so the third period runs at INT plus the held output.

The sequencer drives two new signals for it. wake_load rises with rst_div at standby entry and falls at the release, and sets a flop in the divider domain asynchronously. The first fb edge clears that flop, one clock-to-output delay after the edge, inside the chain's change window. wake_armed rises at the first standby entry and falls only in reset or when enable is cleared, and gates the flop, because the flop has no reset and is unknown until the first standby or fb edge. The fixed value applies to wakes only. The search and the close after it start with the modulator cleared and the register at INT (16, its reset value, before the first fb edge), so their first periods never depended on a held output. The search that follows a wake interrupted by an INT, FRAC or BAND write starts with two periods at INT + 1, which the search's settling time absorbs.

The testbench now checks that the modulus at the release is INT + 1 and the one taken after the first fb edge is INT plus the modulator's held output. In the full run with the 450-cycle relock timer its first paired errors are 0.45, 0.38, 0.24 and 0.22 ns (balance 1.53 ns) and the second 0.96, 0.89, 0.76 and 0.74 ns, and the plant relocks 4.20, 4.50, 4.40 and 4.36 us after the request in the four wakes (note "Plant of the logic testbench slower than the relock model").
