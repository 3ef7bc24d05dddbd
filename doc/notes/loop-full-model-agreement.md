# Whole transistor loop faster than the model after a phase step

## What failed

The first completed `make loop-full` run at typical (150 ps step, 1.33 us after it, schematic with the extracted medium bank) ended with "the run holds a step of only 19.7 ps, none to compare", so lock_typical and model_agreement_typical read as not measured. The loop itself settled. The time error less the modulator's quantization started 96 ps late of its final value, fell through an undershoot of about 37 ps at 0.27 us and held within 3.95 ps peak to peak over the last 32 cycles (read from the run's waveform by `doc/plots/loop_step_plot.py`).

## Cause

The whole loop's response is about three times faster and far less damped than the model's. The model with the measured gain (38.3 MHz/V), pump current (110 uA) and fitted filter crosses over at 0.66 MHz with 63 degrees, and its fitted step came out at 19.7 ps. Fitting the same model with the loop gain scaled by one to six gives the least difference at four times the gain (2.1 MHz, 41 degrees), 37% of the step. The settling run, with the same detector, pump, filter and bias on transistors but a behavioural oscillator and divider, agrees with the model within 11.8 to 19.8%. The extra gain therefore comes from the transistor oscillator, the divider chain, or a path from the pump's switching into the oscillator, for example through the bias lines that the pump's reference and the oscillator's tail mirror share. The run saves neither the tail gate nor the bias lines, so it cannot tell which.

The placed step was 150 ps, but the first judged error was 96 ps late of the final value. The start run's frequency correction (-185 ppm at 0.640 V, lock voltage moved to 0.655 V) and the placement leave a frequency error at the release that the loop takes out in its first cycles.

## Fix

None yet. The next run must save the oscillator's tail gate, the bias lines and the divider input's frequency over the first microsecond, and the model must be fitted to it with the oscillator gain as measured in the whole loop. lock_typical and model_agreement_typical stay listed with these figures.
