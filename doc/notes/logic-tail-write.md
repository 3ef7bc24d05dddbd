# Tail trim written while the loop ran

## What failed

The new testbench case writes the tail trim while the loop is locked. The plant moves the oscillator by 45 MHz, decaying over 2 us, whenever the tail code changes with the core running. With the code passed straight from CTRL to the tail output, the loop lost lock at the write, the sequencer searched again and counted a loss of lock, and the case missed 11 checks.

## Cause

A new tail code switches sections onto the filtered tail line. With the core running, the bypass is open, so the charge comes from the gate filter and the tail current drops for microseconds.

## Fix

The tail output takes the CTRL value only while en is low, on the falling reference edge so that it never changes on the edge that raises en. A value written while the core runs is held until the next standby, refresh or disable, where the bypass sets the gates before the oscillator starts. Restarting the search on a tail write, like a BAND write, was not chosen, because the search runs the core and would meet the same drop. The case now holds lock through the write, and the tail output takes the new code in the following standby.
