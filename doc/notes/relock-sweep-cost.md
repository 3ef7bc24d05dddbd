# Relock sweep too costly for CI

## What failed

The relock model judges 1,152 wakes at every corner (three starts, 16 held modulator states, 8 wake phases and 3 release delays), each a 30 us run of 3,000 reference cycles at 20 time steps a cycle. The sweep called simulate() once for each case, and it took 450 to 740 CPU seconds a corner on the shared machine. The model bench pays this at every corner, and the planted filter fault pays it again at three corners, so the sweep alone cost CI about 45 to 70 CPU minutes.

## Cause

simulate() steps one case in the interpreter, with a few dozen float operations on Python lists for each time step and for each event inside a step (a feedback edge or the end of the detector's reset). A case makes 60,000 time steps and about two events a cycle, each of which splits its step, so a corner runs about 80 million interpreted sub-steps. The interpreter's overhead, not the arithmetic, sets the time.

## Fix

The sweep now steps all 1,152 cases of a corner together as NumPy arrays (`sweep()` and `relocks()` in the relock model). Every case starts each time step at the same time, so one whole step is taken for all of them with the step coefficients that they share. The cases whose step holds a feedback edge or the end of the detector's reset are then taken again from the start of the step, in a short loop over those cases alone that repeats simulate()'s sub-steps with masks until each of them reaches the end of the step. The modulus sequences of every case come from one run of the MASH and the modulus register over arrays, and vtune is formed only at the reference edges, where simulate() records it.

simulate() is kept as the reference form, and the spur model still uses it. The physics, the time step, the 30 us run, the 300-cycle confirmation, the 10 ppm tolerance and the set of cases are unchanged, and no case is dropped. The sweep keeps the phases, vtunes and time errors of every case in memory, about 240 MB at its peak.

The CPU seconds below are the user time from `/usr/bin/time` of `python -m model.relock` on the model bench's inputs from the last full run, with the droop and release delays that the bench adds. The machine was shared with other runs. The first column ran the typical and slow corners side by side under the heaviest load, and the second column ran with a lighter load, comparable to that of the runs after the change.

| Corner | Before, heavy load (s) | Before, lighter load (s) | After (s) | Ratio to the lighter run |
|---|---|---|---|---|
| typical | 736 | 467 | 31.1 | 15.0 |
| slow | 733 | 452 | 31.2 | 14.5 |
| fast | not run | 449 | 32.1 | 14.0 |

## Equality of the figures

Every line that the command prints is the same at all three corners, including relock_us, every relock_* line, relock_cases, the first error and edge lines and the boost margin, and so are the 48 per-state progress lines. Every case was also compared with the same case from the former code at all three corners. All 1,152 relock times are the same at every corner, and the first five time errors of each case agree within 1e-22 s. vtune at the release is the same, and vtune at the end of the run agrees within 7e-12 V.

The sweep repeats simulate()'s operations in the same order, so the only differences come from NumPy's exp and expm1, which differ from the C library's in the last bit for a few percent of their arguments. The unit tests compare the sweep with simulate() over 330 cycles for unequal cases in both orders, including a case whose late first edge puts a reference edge inside the detector's reset. A second comparison takes a reset path longer than a feedback period, so that about every other feedback edge falls inside the reset. The tests also check that relocks() gives the relock time of relock(). If you change simulate(), you must make the same change in the sweep, because these tests hold the two together.
