# Modulator testbench left unknown after reset

## What failed

The first Icarus run of the modulator testbench printed `y xxxx modulus xxxxx` after reset, although reset was low from time zero.

## Cause

The testbench declared `logic rst_n = 1'b0`. A declaration value is in place before any process starts, so there is never a falling edge, and `always_ff @(posedge clk or negedge rst_n)` never runs its reset branch. In silicon the asynchronous reset acts on the level, so the RTL itself is right.

## Fix

Declare reset without a value and drive it low in an `initial` block, so that it goes from unknown to 0 and makes the falling edge. Under d_cosim the input is set to 0 at time zero in the same way, and the modulus reads 16 during reset.
