# CLOSE never timed out with a band that cannot lock

## What failed

With the band forced to coarse 15 and medium 14, far below the target, the logic testbench found the sequencer still in CLOSE 400 us after entering it, against a timeout of 32 windows of 1024 reference cycles (328 us).

## Cause

Every time the count difference reached two, CLOSE held the divider and released it again, and the release step reloaded the timeout. A loop that cannot lock re-arms every few microseconds, so the timeout never ran out.

## Fix

The timeout is loaded only when CLOSE is entered from GAIN or from a wake, and it counts down in every step of CLOSE, the re-arms included.
