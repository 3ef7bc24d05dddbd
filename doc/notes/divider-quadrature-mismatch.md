# Quadrature error under mismatch

## What failed

The divider bench misses the quadrature row of the specification (at most 2 degrees). Over the 30 mismatch samples at typical the worst I-to-Q error at the buffered outputs is 6.9 degrees, and 25 samples are above the limit. Without mismatch the error is 0.45 degrees, and the duty cycle rows are met (49.4% to 50.6%).

## Cause

The divide-by-two itself is well matched: its differential I and Q crossings stay within 1 degree of a quarter period in every sample. The error is added in the output buffers. Each buffer couples its two inputs into two self-biased inverters through capacitors, so each inverter switches when its own input crosses that input's mean. Mismatch in the divide-by-two moves the single-ended crossings of i_p and i_n apart from the differential crossing by up to 6 ps in opposite directions, and the weak cross-coupling between the two inverters averages only part of that. The buffer delay (about 280 ps) also varies by a few picoseconds with device mismatch.

## What was tried

| Change | Worst of the samples tried |
|---|---|
| Receiver followed by an inverter with a fixed threshold | 17.8 degrees |
| Second self-biased, AC-coupled stage after the receiver (kept) | 5.8 degrees |
| Receivers and first stage at twice the area | 7.9 degrees (one sample) |
| Receiver driving the output stage directly | 6.1 degrees (one sample) |
| Cross-coupling at 0.7 of the receiver | duty cycle broke (38%) |
| Complementary self-biased differential receiver | 12.6 degrees (one sample), duty 46% |
| Resistor-loaded differential pre-amplifier ahead of the receivers | 6.6 degrees over three samples, 1.6 mA more |

## Next step

The pre-amplifier removed the divider's single-ended skew in some samples but not the spread of the buffer's own delay, which is then the larger part. The next candidates are a buffer with fewer and faster stages at larger device area, so that its 280 ps delay and its spread shrink together, and a measurement of each stage's delay spread to find the one that dominates. Until then the row stays unmet with the figure above.
