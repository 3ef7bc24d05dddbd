# Quadrature error under mismatch

## What failed

The divider bench misses the quadrature row of the specification (at most 2 degrees). With the output buffer in the product the worst I-to-Q error over the 30 mismatch samples at typical is 6.90 degrees, and 25 samples are above the limit. A second buffer brought it to 3.06 degrees on the divider bench, but it stalled the divider chain in the whole loop at the slow corner, so it is not in the product. The duty cycle rows are met with either buffer.

## Second buffer, not kept

The second buffer had three stages. A resistor-loaded NMOS pair (16 um at 0.2 um, 32 bias units from a local bias unit, 340 ohm loads, about 1.2 mA) took the divide-by-two's outputs directly and decided on the sign of in_p - in_n. Its outputs were AC-coupled into two self-biased receivers at 0.2 um, not cross-coupled, and the receiver on amp_p drove a self-biased output stage through 290 fF. Its delay was 166 ps against 217 ps, and the divider bench's supply current rose from 8.4 to 13.1 mA. Over the 30 samples it gave 3.06 degrees and a duty cycle of 49.82% to 50.45%, and without mismatch 1.16, 2.02 and 2.72 degrees at typical, slow and fast.

In the ten-cycle run of the whole loop at slow (clean-clone `.ci/run`, cycles bench), the feedback stopped after its second edge, at 22 ns, when the modulus fell from 16 to 15 and the chain dropped its fourth cell. The third cell's modulus output kept running, but the second cell's did not follow. The same 44 ns deck with the schematic medium bank in place of the drawn one stalled in the same way, and with the first buffer it ran on (feedback edges at 31.6 and 41.2 ns, a period of 15). The cause was not isolated further in the time that the run left. The buffers are the only difference, so the likely path is the load that the four DC-coupled input pairs put on div_p and div_n, which differs from the first buffer's coupling capacitors and can move the first 2/3 cell's modulus timing at the change of chain length. The chain bench does not load the divide-by-two with the buffers, so it did not see this. The first buffer is therefore kept until the chain bench carries the buffers' load and a buffer passes both benches.

## How the stages are measured

During the second round the divider bench timed every stage of the four paths in the first window at 3.2 GHz: the divide-by-two's differential crossing, the pre-amplifier's differential crossing, the receiver output at the middle of its swing and the buffer output. For each stage it printed the delay from the buffer's input crossing, rising and falling, and the I-to-Q error of the two pairs (I and Q positive, I and Q negative) at that stage. That timing left the bench with the second buffer. The spreads in the table below are standard deviations over the samples run, the largest of the four paths or two pairs.

| Stage, second buffer, 30 samples | Mean delay | Delay spread | I-to-Q error spread | I-to-Q error range |
|---|---|---|---|---|
| Divide-by-two, differential crossing | | | 0.64 deg | -1.05 to 2.18 deg |
| Pre-amplifier, differential crossing | 17 ps | 0.91 ps | 1.07 deg | -2.23 to 3.65 deg |
| Receiver | 77 ps | 1.08 ps | 0.61 deg | -1.39 to 1.78 deg |
| Output | 166 ps | 1.88 ps | 0.89 deg | -0.96 to 2.76 deg |

With the first buffer the receiver dominated: its delay spread was 4.5 ps, and the error spread rose from 0.60 degrees at the divide-by-two to 2.67 degrees at the receiver and 2.83 degrees at the output.

## What was tried

Every entry below was run through the divider bench at typical. Eight samples means seeds 1 to 8, and 30 samples means seeds 1 to 30, in which seed 14 is the worst for both the first and the second buffer. Each change keeps the ones above it unless the entry says otherwise.

| Change | Worst quadrature error | Duty cycle | Stage spreads (standard deviation) |
|---|---|---|---|
| First buffer, AC-coupled cross-coupled receivers, a second self-biased stage and an output inverter | 6.90 deg (30 samples) | 49.36 to 50.58% | delay 4.5 ps at the receiver, 4.8 ps at the output; error 0.60, 2.67 and 2.83 deg at the divider, receiver and output |
| Resistor-loaded pre-amplifier (12 um at 0.13 um, 350 ohm) ahead of the receivers, DC-coupled from the divide-by-two | 5.53 deg (8) | 49.22 to 50.33% | delay 1.4 ps at the pre-amplifier, 3.5 ps at the receiver; error 0.97, 2.26 and 2.94 deg at the pre-amplifier, receiver and output |
| Two CML stages, output inverter on the receiver, no second stage | 8.07 deg (nominal) | 47.8% (nominal) | dropped without mismatch, see the note on dropped converters |
| Current-mirror comparator and one inverter in place of the receivers | 23.9 deg (nominal) | 43.5% (nominal) | dropped without mismatch, see the note on dropped converters |
| Pre-amplifier pair at 16 um and 0.2 um | 5.41 deg (8) | 49.19 to 50.30% | error 0.90 deg at the pre-amplifier, 2.93 deg at the output |
| Receivers, second stage and output at 0.2 um, output NMOS 14 um | 5.27 deg (8) | 49.72 to 50.63% | delay 2.9 ps at the receiver; error 1.51 and 2.35 deg at the receiver and output |
| Pre-amplifier loads 4 um wide | 5.20 deg (8) | 49.73 to 50.64% | error 0.80 deg at the pre-amplifier |
| Receivers, second stage and output at 0.3 um | 4.4 deg (nominal) | 49.8 to 51.0% (nominal) | dropped, delay 400 ps |
| Larger receivers and cross-coupling at 0.2 um | 5.25 deg (8) | 49.78 to 50.72% | error 1.41 and 2.28 deg at the receiver and output, little change |
| Pre-amplifier pair 24 um, 600 ohm loads at 0.9 mA | 5.34 deg (8) | 49.74 to 50.67% | error 0.76 deg at the divider, more load on it |
| Receivers not cross-coupled | 4.23 deg (8) | 49.15 to 50.03% | delay 1.8 ps at the receiver; error 1.24 and 1.78 deg at the receiver and output |
| Output NMOS 15 um, to centre the duty cycle | 6.96 deg (8) | 48.37 to 49.28%, duty_low missed | the duty cycle moved the wrong way |
| Output NMOS 13.4 um | 3.20 deg (8) | 49.44 to 50.32% | as above |
| Second stage coupled through 216 fF | 2.84 deg (8) | 49.54 to 50.47% | the second stage dominated, error 1.39 deg after it against 0.92 before |
| Second stage removed, self-biased output stage coupled from the receiver, output NMOS 4.4 um | 2.49 deg (8) | 49.67 to 50.32% | delay 1.3 ps at the receiver, 2.0 ps at the output; error 0.95, 0.75 and 1.07 deg at the pre-amplifier, receiver and output |
| Pre-amplifier pair 32 um | 2.57 deg (8) | 49.43 to 50.29% | error 1.18 deg at the divider, more load on it |
| Receivers 12 um and 6 um with 150 fF coupling (best, not kept, see above) | 2.20 deg (8), 3.06 deg (30) | 49.82 to 50.45% (30) | as in the stage table above |

## Why the row is still missed

Three parts now add comparable shares. The divide-by-two's own differential crossings spread by 0.64 degrees and reach 2.18 degrees in one sample, with a mean of about 0.7 degrees on the rising edges of I against Q. The divider outputs are close to sine waves (4.4 mV/ps differential at the crossing), so the pre-amplifier's input offset of a few millivolts becomes about 0.8 degrees of spread. The receiver and output stage add the rest.

A larger pre-amplifier pair does not help, because its gate loads the divide-by-two and slows the edge that every offset is divided by. The 32 um pair moved the divider's own spread from 0.57 to 1.18 degrees. A longer channel in the later stages slows them until their delay spread grows again (0.3 um). More current in the pre-amplifier does not steepen the edge either, because its slope gain at the crossing is only about 1.4. Closing the row needs faster edges at the divide-by-two's outputs (lower load resistance at more latch current, or a buffer between the latches and the loads), so that both the divider's mismatch and the pre-amplifier's offset turn into less time. That is a change of div2, and it is not made here.
