# Reference switch unable to pass the diode voltage

## What failed

With the pump enabled, the iref node fell far below the diode voltage when a bench current source sank the 20 uA reference, and the mirrors got no reference.

## Cause

The series switch between the PMOS reference diode and iref was a PMOS device with its gate at vss. The diode's gate-drain node sits near 0.6 V, so the switch had about 0.6 V of gate drive and a raised threshold from its body at vdd, and it could not carry 20 uA.

## Fix

The switch is now an NMOS device with its gate on the enable, which passes 0.6 V with 0.6 V of overdrive.
