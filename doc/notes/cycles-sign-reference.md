# Sign test judged against a balance point that the pump does not keep

## What failed

At the fast corner the ten-cycle run counted one pump correction of the wrong sign. That cycle's feedback edge was 163 ps late of the balance point that the static pump currents predict (1.54 ns), yet its net charge was -4 fC.

## Cause

The pump delivers less charge in a short pulse than its static current times the pulse width, because its switches take time to turn the current on. Fitted over the ten cycles, the charge rises by 98 fC for each nanosecond of time error (an effective 98 uA against 125 uA static), and it crosses zero 1.71 ns late, 170 ps from the static estimate. Every cycle within 170 ps of the static balance point could be read as wrong, whatever the loop did.

## Fix

The sign test now judges each cycle against the one before it: a feedback edge later than in the previous cycle must bring more net charge. That holds whatever the balance point, and a pump with its up and down outputs swapped fails every pair. The count against the static balance point is still printed (static_balance_sign_errors) and was 0, 0 and 1 at typical, slow and fast.
