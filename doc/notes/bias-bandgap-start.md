# Bandgap stuck with both transistors off

## What failed

With a longer R2 under trial, the operating point at -40 C settled with both bandgap nodes at 0.37 V and a branch current of 4.5 uA instead of 10 uA. Every output of the bias block was about half its value.

## Cause

When both npn13G2 transistors are off, each branch is only its R2 to ground. Any branch current then gives equal voltages on the two amplifier inputs, so the amplifier sees no error and the circuit can rest anywhere on that line. The start-up circuit released the mirror when an NMOS gate on the bandgap node passed its threshold, and at -40 C 0.37 V was already enough to pull the start-up node halfway down.

## Fix

A third npn13G2 (xbq3) with its base on the q1 node now senses the current of q1 itself, against a weak pull-up of 0.7 to 1.6 uA. The start-up keeps pulling the mirror gates down until q1 carries more than the pull-up, which it does only at the correct operating point (3.8 uA at typical). The degenerate line carries almost no collector current at any corner, so the start-up cannot release on it.

The bias bench checks the start-up from a supply ramp and after en rises again (start_ok).
