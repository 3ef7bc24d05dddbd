# Relock with the divider's first periods after a wake

## What failed

The relock model released the divider with a first period of 16 (the register's reset value) and no release delay, and restarted the modulator from reset. The logic does neither. It keeps the modulator's state and the modulus register through standby, so the register holds INT plus the modulator's last output. The chain loads the value present at rst_div and takes each register value one period late, so the first three periods after a wake run at INT plus the held output (two at the release value and one loaded from the held output). The modulator then resumes with the wake phase added to its first step. With these first periods the model's worst relock at the slow corner is 5.28 us, against 4.43 us before and the specification's 5 us.

## Cause

At FRAC 0xA000 standby can leave any of 16 modulator states, with held outputs from -2 to +3. A held output of -2 puts the first feedback edge 1.68 ns before the reference edge, about 3.2 ns from the 1.5 ns balance, and the next two periods are 0.84 ns short each. The start at 0.3 V has the slowest approach at slow, and the wake phase (the fraction of the cycles that the modulator missed, 8 values at this fraction) moves the worst relock by about 0.1 us. At the top of the window a held output of +3 with 1.5 ns of release delay, which puts the first edge 3.0 ns late, takes 5.07 us.

## What was changed in the model

The model now takes the held state, the wake phase and a release delay. Each of the three starts (10 ms of standby with the hold deck's droop, and vtune at either end of the window) is judged over every held state, all 8 wake phases and release delays of 0, 0.75 and 1.5 ns, which is 1,152 cases a corner. The bracket covers the chain bench's first fb edge, found -0.22 to +0.62 ns from the release plus the loaded periods (read from its saved waveforms at the three corners, with the input edge falling anywhere in its period), and a few hundred ps for the sequencer's flop and the rst_div buffer, which are not simulated. The bench prints the worst held output, wake phase and delay for each start.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Relock, worst case (us) | 4.36 | 5.28 (missed) | 4.39 |
| Former figure, first period 16, no delay (us) | 4.29 | 4.43 | 4.29 |
| From 10 ms of standby, 0.3 V and 0.9 V (us) | 4.36, 4.36, 4.36 | 4.97, 5.28, 5.07 | 4.39, 4.39, 4.39 |
| Worst held output | +1 | -2 | +1 |
| Worst wake phase | 40960 | 24576 | 8192 |
| Worst release delay (ns) | 0 | 0 | 0.75 |
| First edge from the reference edge, over every case (ns) | -1.68 to +3.02 | -1.68 to +3.02 | -1.68 to +3.02 |

## Decision

The design and the limit were not changed, and the relock row is missed at the slow corner. It can be brought back in the logic by presenting a fixed modulus from the rise of rst_div to the first feedback edge, as was tried in the logic testbench with INT + 3, so that the held output sets only the third period. The value must be chosen from this model on the relock time. The model was run with INT + 1 in place of the held value for the first two periods on the slow run's own inputs, over every held state and wake phase but not every delay: the worst relock was 4.49 us from 0.3 V and 4.39 us from standby with no delay, and 4.28 us from 0.9 V with 1.5 ns, with the third period still at INT plus the held output. A longer boost after a wake is the other lever. The wake relock timer (450 cycles, 4.5 us) is also shorter than the model's worst case at slow, so lock can rise before the loop is within 10 ppm, and the timer must be chosen again once the relock is back under 5 us. The recovery of the oscillator's tail after a wake (corewake bench) is still not in the model.

## Fixed modulus for the first two periods

From the rise of rst_div at standby entry until the first feedback edge after the release, the divider domain now presents INT + 1 in place of the register, so the chain's first two periods after a wake run at INT + 1 and the held output sets only the third. The relock model takes the same periods, and the offset was chosen on its worst relock over the three corners, which the slow corner sets for every offset. Every figure below is the worst of 1,152 cases a corner (16 held states, 8 wake phases, release delays of 0, 0.75 and 1.5 ns, and the three starts), from the relock model on the inputs that the model bench measured at that corner, with 300 cycles of boost and the hold bench's larger droop. The row with INT plus the held output is the register as before, taken from the model bench's runs, and the relock model run again on the slow corner's inputs reproduced every slow figure exactly.

| First two periods | Typical (us) | Slow (us) | Fast (us) | Worst case at slow (start, held output, wake phase, delay) |
|---|---|---|---|---|
| INT + held output | 4.36 | 5.28 | 4.39 | 0.3 V, -2, 24576, 0 ns |
| INT | 4.36 | 4.67 | 4.38 | 0.3 V, -2, 24576, 0 ns |
| INT + 1 | 4.36 | 4.49 | 4.39 | 0.3 V, -1, 32768, 0 ns |
| INT + 2 | 4.35 | 4.69 | 4.41 | 0.9 V, +3, 16384, 1.5 ns |

With INT + 1 the slow corner relocks in 4.39 us from standby, 4.49 us from 0.3 V and 4.32 us from 0.9 V, and the first edge lies 0.24 to 1.74 ns after the reference edge at every corner. At typical and fast the worst case is unchanged (held output +1, whose first periods were already INT + 1). With INT the worst case stays at a held output of -2 from 0.3 V, with the first edge 0.40 ns early, and with INT + 2 it moves to a held output of +3 from 0.9 V with 1.5 ns of delay, where the first edge is 2.38 ns late and the third period runs at INT + 3.
