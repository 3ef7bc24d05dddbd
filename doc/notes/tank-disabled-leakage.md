# Core leakage with en low

## What failed

At the slow corner (125 C) the tank drew 4.0 uA from vdd with en low, against a limit of 1 uA. The tank nodes sat at vdd as intended.

## Cause

With en low the tail gates are pulled to ground, but the tail is 788 um wide, and at 125 C in the ss corner it leaks about 3 uA with its gates at ground. The pair is on, because its gates sit at vdd, so nothing else limits that current.

## Fix

A 200 um footer at minimum length is placed under the tail, with its gate on the buffered enable. With en low the two stacked devices cut the leakage to 0.05 uA at the slow corner, and with en high the footer drops about 20 mV at 5 mA. The tuning bench prints `disabled_current_ua` and `disabled_tank_v` at every corner.

## Later

The tail mirror's gate filter changed this. The tail gates now keep their filtered bias through standby, so that the core restarts at full current, and the footer alone holds the core off. The core then draws 4.7, 4.1 and 5.6 uA at typical, slow and fast with en low (tuning bench, `disabled_current_ua`, clean-clone run). That is under 1% of the 0.6 mA that the pump and its replica buffer draw in standby, which has no row of its own.
