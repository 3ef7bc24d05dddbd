# Quadrature figures still settle in the measured window

## What failed

The divider bench could not be cut to half its time without moving its figures. Each frequency's run settled for 14 oscillator periods and was measured over the next 16. Over the 30 samples, measuring from period 22 instead of 14 moves the worst quadrature error of a sample by up to 0.20 degree, and measuring from period 12 to 24 moves it by up to 0.33 degree.

## Cause

The divide-by-two comes out of its operating point at the balance of its latches, and the output buffers' second stages start about 20 mV from the mean that their bias resistors settle to (110 fF and 10.5 kohm, 3.7 periods at 3.2 GHz). A run of sample 11 at 3.2 GHz for 100 periods gives 3.42 degrees over periods 16 to 24, 3.33 over 20 to 28 and 3.317 from period 24 on, while the 16 periods from period 14 give 3.36.

## Fix

The window at 3.2 GHz now ends at period 26, which moves no figure of the 30 samples by more than 0.06 degree or 0.01 percent. The 3.05 GHz clock then follows in the same run with a continuous phase, so its buffers start near their mean and settle in 4 periods instead of 14. Both windows hold six output cycles, because the edges alternate by about 0.3 degree from one output cycle to the next. A sample now takes 2,150 steps instead of 3,016.

The KLU solver was tried and is not used. It reported a singular matrix at the PSP models' internal noise nodes in five of the 30 samples, which fails the bench.

A shorter first settle needs a start with each buffer stage at its mean, checked against runs of about 60 periods.
