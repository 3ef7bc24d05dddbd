# Settling drift searched for in the pump and bias

## What failed

At typical the settling run's balance point moved from 2.0 us on, and the time error rose from 1447 to 1479 ps by 3.0 us while vtune fell by 3.4 mV. A loop tail would slow down, so a slowly settling part of the pump, its buffer or the bias was suspected.

## Cause

It is not in the pump, its buffer, the filter, the bias, the receiver or the detector. Two runs at typical held the detector input fixed:

| Run | Length | Result |
|---|---|---|
| pump, filter, varactor and bias, up and down from kit buffers at 2.17 and 0.63 ns | 6 us | After 0.5 us, vbp moves by 1 mV and the up, down and bleed currents by 1% while C1 moves by 54 mV, each in proportion to C1. The bias lines and iref hold to 0.1 mV. The net current into the filter changes by 1.8 uA for each volt on C1. |
| receiver, detector, pump, filter, varactor and bias, feedback from a kit buffer 1.637 ns after the reference source | 4 us | After 0.5 us the up and down widths hold to 0.1 ps, the receiver's input bias to 0.1 mV, and the net current changes by 2.3 uA for each volt on C1. |

The drift in the settling run needs the net current to change by about 0.35 uA each microsecond, with vtune moving by 3.4 mV. These parts give about 8 nA for that move, forty times too little. The drift therefore comes from the loop's behavioural oscillator and dividers or from the way the run is integrated, not from a transistor block.

## Fix

None in the pump or bias. The settling run must run for at least 4 us with its hold window at the end, and it must log the behavioural phase beside the detector's pulse widths so that the moving part can be found. Rerunning it with a tighter relative tolerance (reltol 1e-4) would show whether the drift is numerical. Neither run has been made yet.
