# Modulator misses fb's shortest period at the slow Liberty

## What failed

The routed logic misses setup by 2.45 ns at the kit's slow Liberty (sg13g2_stdcell_slow_1p08V_125C, 1.08 V and 125 C) with the 5% derate. Every failing path ends at the modulator's y and residue registers. It meets setup at the fast Liberty (+1.36 ns) and, timed the same way for comparison, at the typical one (+0.30 ns). Hold is met at both corners, and routing leaves no violation.

| Worst paths at slow | Slack (ns) |
|---|---|
| fraction or wake_phase (ref_clk) to y, bounded by one fb period | -2.45 |
| first_done to y, within fb | -2.23 |
| residue1 to y, within fb | -2.09 |
| residue to residue3, within fb | -1.63 |
| ref_clk to ref_clk, worst (trim_chosen, best_error) | +0.06 |
| modulus outputs against the chain's 2.91 ns window | +0.75 |

## Cause

The modulator runs its three cascaded 16-bit accumulators and the sum of their carries into y in one fb period, and on the first step after a release it adds wake_phase to the fraction ahead of them. From the clock pin these paths take 6.2 to 6.8 ns at the slow Liberty. fb's shortest period is 5.0 ns, modulus 8 at 1.60 GHz, which the register allows at INT 8 with FRAC 0 and at INT 11 with a modulator output of -3.

## Attempts

Each run is the flow bench's configuration from synthesis to the routed layout, timed with OpenSTA as the bench does. The figures above come from the bench's `signoff sim` run on the commit that takes the top metals' tracks from the LEF, and run 1 gave the same within 0.01 ns.

| Run | Change | Result |
|---|---|---|
| 1 | The stock flow with CORNERS = slow fast, ABC at 5.0 ns and 40% utilisation | -2.44 ns at slow, +1.36 ns at fast, hold +0.115 ns, 0 routing violations |
| 2 | SWAP_ARITH_OPERATORS with OPENROAD_HIERARCHICAL, so that repair_timing can swap adder architectures, and 50% utilisation | two adders swapped, the flow's own worst slack -2.77 ns after the clock tree against -2.07 ns in run 1, then global routing stopped on congestion (GRT-0116) |
| 3 | ABC_CLOCK_PERIOD_IN_PS at 2500 in place of 5000 | synthesis gave the same netlist, so the run was stopped after it |

## Fix

The registers now take a write to INT or FRAC only if every modulus stays within 12 to 31 (INT 12 to 31 with FRAC 0, 15 to 27 otherwise), and the constraints give fb 7.5 ns, modulus 12 at 1.60 GHz. The chain still divides by 8 to 31. The specified output range needs ratios of 15.25 to 16, and the modulator's swing of -3 to +4 keeps them inside 12 to 20, so no setting that the product uses is lost. The logic testbench's refused-write case now also writes INT 14 with a fraction and checks that it is refused.

The flow bench on that commit (`signoff sim signoff/pll.toml flow`) gave a worst setup slack of +0.137 ns at slow and +1.31 ns at fast, hold +0.100 and +0.087 ns, and no routing violation, with 8,033 cells. The modulus outputs meet the chain's window with 0.52 ns to spare at slow. A pipelined modulator would give back the ratios of 8 to 11, and is not needed for the specified range.
