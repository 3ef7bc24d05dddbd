# Boost shorting 24% of R1 instead of 30%

## What failed

The boost switch was meant to short the 9.6 kohm part of the 32 kohm R1. The filter bench measured R1 at 32.0 kohm without boost and 24.3 kohm with it, so only 24% was shorted.

## Cause

The transmission gate across the 9.6 kohm section was w=2u (NMOS) and w=4u (PMOS). At a channel voltage of 0.6 V both devices have only about 0.6 V of gate drive, and the gate measured about 2.3 kohm.

## Fix

The gate is now w=16u and w=32u, which brings its resistance to a few hundred ohms at every level of the control window.
