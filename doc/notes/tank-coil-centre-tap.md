# Coil model without a centre tap

## What failed

The coil model was first planned with the ports `p n sub`. With only those ports the centre tap cannot reach vdd, so the cross-coupled pair has no DC path to the supply and the tank nodes do not sit at vdd.

## Cause

A differential coil fed at its centre needs the centre as a port. The pi model joins its two halves there.

## Fix

The model is `coil_pi p n sub ct`. The first three ports keep their planned order, and the tank ties `ct` to vdd and `sub` to vss.
