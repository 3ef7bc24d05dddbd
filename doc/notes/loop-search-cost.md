# Operating point too costly for three benches

## What failed

The model, settle and cycles benches each find the band, the window curve and the pump currents at every corner, so the operating point runs nine times in CI. It took 320 to 420 CPU seconds a corner on a shared machine, and 9 to 10 minutes a corner in the clean-clone run. Every corner ran eleven 7 ns transients of the loaded tank (seven search probes and four curve points), so the nine operating points cost 50 to 90 of the 200 CPU minutes that CI aims at for every bench.

## Cause

Every probe of the search was a full transient, although most of its decisions clear the target by a coarse step or more. Each deck was also parsed twice (an `alterparam` and a `reset` before its first run), and every node of the tank was kept in memory.

## Fix

The band search still follows the logic's rule, but a band is simulated only when a decision rests on it. One .ac deck measures one unit of each bank and the coil's parallel inductance. A band that has not been simulated is predicted from the nearest simulated band, with 1/f^2 linear in bank capacitance and the slope taken from a second simulated band, or from the coil alone with a wider bound. A prediction decides only when its error bound clears the target. The bounds were set from the clean-clone probes at all three corners, where the errors used at most 55% of them. Check them again against a full search if the tank or its banks change.

The first band to simulate is the one that the small-signal resonance of coarse 8, medium 7 points to, scaled by the ratio seen at the three corners. That guess only orders the runs and never decides a code. The chosen band's window is simulated with vmid first, and the search is replayed until it ends on a simulated band. The tank decks save only the two tank nodes and step vtune with `alter`, so every deck is parsed once.

Each pair of figures below comes from one `signoff sim` run of the operating point alone at that corner, before and after the change. The typical pair ran side by side, so both saw the same load.

| Corner | Tank transients before | After | CPU seconds before | After |
|---|---|---|---|---|
| typical | 11 | 6 | 395 | 208 |
| slow | 11 | 5 | 379 | 151 |
| fast | 11 | 6 | 420 | 197 |

The codes, the window frequencies, the lock voltage and the gain are unchanged at every corner. The window frequencies agree with the former decks within 0.1 ppm, because each transient is the same deck with the same kick. The probe length is unchanged, for the reasons in the note on probe length. The machine was shared, so a time step cost 18 to 27 ms, and the fall in time steps (45 to 54%) is the steadier measure.
