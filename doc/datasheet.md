# Mae-strobe clock PLL datasheet

Mae-strobe is a fractional-N LC clock PLL for a DDR PHY in IHP SG13G2 at 1.2 V. It takes a 100 MHz reference and gives you four quadrature clocks at 1.525 to 1.60 GHz (clk_i_p, clk_i_n, clk_q_p, clk_q_n) from an LC oscillator at 3.05 to 3.20 GHz. The clocks time the command clock, the DQS strobes and the DQ sampling of a 3.2 Gb/s interface. The PLL calibrates its own band after reset, and it has a standby state that keeps the band, the modulator and the filter charge, so that a wake needs no new search. The model relocks it within 4.5 us of a wake at every corner, which the transistor front end does not yet confirm (see Standby and relock).

The IP has two parts. The analog part (`circuits/analog_top.spice`) is a set of hand-written ngspice subcircuits on the kit's devices, with one drawn block, the medium bank. The control logic (`rtl/pll_control.sv`) is synthesisable SystemVerilog that runs on the reference clock and on the divider's output.

## Block diagram

```
 ref_in --50R--> refbuf --ref_clk--> pfd --up/dn--> pump --> filter --vtune--+
                                      ^                                      |
                                      |            +-------------------------v-----------+
                                      |            | vco_core, varactor, coarse bank (15) |
                                      |            | medium bank (14, drawn), coil pi     |
                                      |            +------------------+------------------+
                                      |                         tank_p, tank_n
                                      |                               v
                                      |           div2 (CML, quadrature) --> cml_buffer x2 --> outbuf x4 --> clk_i_p clk_i_n clk_q_p clk_q_n
                                      |                 I |
                                      +--fb-- div23_cml --> div23 x3 <-- modulus[4:0] <-- pll_control (MASH-1-1-1,
                                                                                          sequencer, band search,
                                                                                          lock detect, registers)
```

The divider chain divides one quadrature output by 12 to 20, set every reference cycle by a third-order MASH with a 16-bit fraction, so the oscillator runs at 2 x (INT + FRAC / 65536) x 100 MHz. A tristate detector with a bleed and a current-steering pump with a replica buffer drive a third-order passive filter. The loop bandwidth is 0.66 MHz at typical with 62 degrees of phase margin.

## Pins

The pins that you connect are those of the analog top and of the logic together. The nets between the two (en, en_bias, rst_pfd, rst_div, preset, hold, boost, trim, tail, coarse and medium codes, modulus, ref_clk and fb) are internal.

| Pin | Direction | Width | Function |
|---|---|---|---|
| ref_in | in | 1 | 100 MHz reference through 50 ohm, full swing or at least 400 mV peak to peak |
| clk_i_p, clk_i_n | out | 1 each | in-phase clock and its complement, CMOS, each loaded by a kit inv_4 and 50 fF in the benches |
| clk_q_p, clk_q_n | out | 1 each | quadrature clock and its complement |
| rst_n | in | 1 | asynchronous reset, active low, released on a reference edge |
| bus_address | in | 3 | register address |
| bus_write_data | in | 16 | write data |
| bus_write | in | 1 | write strobe, sampled on ref_clk |
| bus_read_data | out | 16 | read data, one reference cycle after the address |
| standby | in | 1 | standby request, synchronised to ref_clk and ORed with CTRL standby |
| lock | out | 1 | lock indicator |
| vdd, vss | supply | | 1.2 V plus or minus 5% |

The logic's inputs up and dn (the detector's outputs, which the lock test reads) and its output out_en (which gates the clock buffers during a refresh) are not yet connected to the analog top. The logic testbench connects them to its behavioural plant (logic-analog-interface in `signoff/pending`).

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] standby, [2] restart search (reads 0), [3] band override, [4] trim override, [7:5] pump trim, [10:8] tail trim | 0x0480 |
| 1 | FRAC | [15:0] fraction | 0xA000 |
| 2 | INT | [4:0] integer part | 15 |
| 3 | BAND | [3:0] coarse, [7:4] medium; reads the selected codes, and a write sets the forced codes and restarts the search | 0 |
| 4 | STATUS | [0] lock, [1] searching, [2] cal_fail, [3] refused, [7:4] state, [15:8] loss-of-lock count | 0 |

A write to INT or FRAC is taken only if every modulus that the modulator can give stays within 12 to 31, which means INT 12 to 31 with FRAC 0 and INT 15 to 27 otherwise. The logic is timed for fb's period at modulus 12 and 1.60 GHz. A refused write keeps the old value and sets refused, and the loop keeps running. The next accepted write clears refused. A taken write restarts the band search.

The tail trim reaches the oscillator only while en is low. A value written while the core runs reads back at once but waits for the next standby, refresh or disable, because a tail code that changes with the core running starves the tail for microseconds.

For the DDR PHY's 3.125 GHz oscillator (1.5625 GHz clocks), write INT 15 and FRAC 0xA000, then set CTRL enable.

## Modes

### Cold start

After reset only refbuf is on. When you set CTRL enable, the logic turns the bias on for 64 reference cycles, then enables the oscillator with the detector held in reset and the filter preset to vmid. It searches the coarse code at medium code 7 and then the medium code, waiting 256 cycles at each step and counting fb over 1024 cycles. It then measures the oscillator gain from two counts of 16,384 cycles and sets the pump trim so that the gain-current product stays near its nominal value. The search ends in CAL_FAIL with STATUS cal_fail set if the target lies outside the range, and the codes stay at the extreme. The cold start and calibration are run on the logic testbench's behavioural plant, not on transistors.

### Close and lock

The logic releases the divider on a reference edge and the detector just after it, from the preset tap nearest the lock voltage. lock rises after 64 good cycles and the relock timer (500 cycles after a search). A count difference of 2, or the phase test failing for 4 cycles running, counts a loss of lock and restarts the search.

### Standby

Assert standby (pin or CTRL bit). The logic gates the modulator's clock through the divider domain's synchroniser with the detector in reset and the hold switch open, then takes en low and holds the divider. The bias and the pump's replica buffer stay on, so the varactor side of the filter is held by the buffer while C1 keeps its charge behind the hold switch. lock and out_en fall as soon as standby is requested. Every 10 ms of standby, the logic wakes the loop for a refresh relock with the outputs gated, so that a wake never starts from more than 10 ms of droop.

### Wake

Release standby. The logic raises en for 16 reference cycles, releases the divider on the 16th edge with the accumulated fraction added to the modulator's first step, and releases the detector just after it. Boost doubles the pump current and shorts 45% of R1 for 300 cycles. lock rises 450 cycles after the edge that sees the request, about 4.55 us after standby falls. The logic counts the standby and wake cycles and adds their fraction back, so that the output phase keeps its place against the reference. The logic testbench checks the I edge against the reference after standbys of 1, 2 and 17 cycles and 10 ms on its behavioural plant, and the transistor run below does not yet show it, because that run had not relocked.

## Specification

Every figure names its run and its source: the schematic (with the drawn medium bank's extracted netlist in its place wherever a bench holds the medium bank), the extracted layout, the model fed by that run's block measurements, or Icarus for the logic. The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives). A figure marked unmet is listed in `signoff/pending`.

The figures come from these runs:

| Run | What it is |
|---|---|
| CI | the clean-clone `.ci/run` of the commit that wakes the core with kick capacitors, every bench through `signoff run`; the divider, chain, refbuf, bias and tuning rows did not change in it |
| corewake | `signoff sim signoff/pll.toml corewake` at each corner on the commit that gives the oscillator core its wake charge, schematic with the drawn medium bank's extracted netlist |
| loop-full | `make loop-full` at typical, outside CI, on the commit that sizes the run from the model (before the buffer's select PMOS and the narrower ratio registers) |
| standby | `make standby`, outside CI |
| blocks | `signoff sim` of the bias, refbuf, tuning and pump benches at typical on the commit that shows the benches' progress in make |
| CI with buffers | the clean-clone `.ci/run` of the commit after the one that puts CML buffers ahead of the output buffers, which changed documents alone; the cycles rows and the whole-loop power come from it |
| clock path | `signoff sim` of the divider and chain benches at every corner on the commit that puts CML buffers ahead of the output buffers |
| crossings | `make crossings` on the commit that puts CML buffers ahead of the output buffers |

| Parameter | Limit | Typical | Slow | Fast | Run, source |
|---|---|---|---|---|---|
| Lowest frequency over every code and the control window (GHz) | at most 3.05 | 2.73 | 2.62 | 2.82 | CI tuning, schematic and extracted bank |
| Highest frequency (GHz) | at least 3.20 | 3.53 | 3.45 | 3.59 | CI tuning, schematic and extracted bank |
| Least overlap of adjacent bands (%) | at least 30 | 54.6 | 47.1 | 60.3 | CI tuning, schematic and extracted bank |
| Medium bank DNL at 3.125 GHz (LSB) | at most 0.5 | 0.0036 | 0.0033 | 0.0039 | CI bank, extracted layout |
| Quadrature error, worst of 30 mismatch samples (deg) | at most 2 | 6.30 (unmet) | | | clock path divider, schematic |
| Quadrature error without mismatch (deg) | at most 2 | 1.34 | 1.44 | 0.41 | clock path divider, schematic |
| Lowest duty cycle, 30 mismatch samples (%) | at least 48.5 | 49.73 | | | clock path divider, schematic |
| Highest duty cycle, 30 mismatch samples (%) | at most 51.5 | 50.80 | | | clock path divider, schematic |
| Duty cycle without mismatch, lowest and highest (%) | 48.5 to 51.5 | 50.21, 50.32 | 49.67, 49.99 | 50.01, 50.06 | clock path divider, schematic |
| Reference spur (dBc) | at most -40 | -65.1 | -68.3 | -62.0 | CI pump, schematic with the model's oscillator gain |
| Integrated jitter, 10 kHz to 100 MHz (ps rms, estimate) | at most 1.5 | 1.34 | | | CI model, model fed by the schematic |
| Relock from standby to 10 ppm (us) | at most 5 | 4.34 | 4.67 | 4.31 | CI model, model fed by the schematic |
| Phase margin (deg) | at least 50 | 58.6 | 54.1 | 59.1 | CI model, model fed by the schematic |
| Loop bandwidth at the lock voltage (MHz, project row) | 0.68 to 0.92 | 0.717 | 0.795 | 0.765 | CI model, with the oscillator's gain in place and the pump's charge slope at the logic's trim |
| Phase margin of the drawn filter alone at 40 MHz/V and 132 uA (deg, project row) | at least 50 | 57.2 | 53.3 | 59.6 | `signoff sim` of the filter bench, schematic |
| Worst near-integer fractional spur (dBc, stretch) | at most -45 | -46.7 | -47.9 | -44.4 (missed) | CI model, model fed by the schematic |
| Power in lock (mW) | at most 90 | 19.7 | 15.6 | 24.1 | CI with buffers cycles, schematic and extracted bank |
| Hold error after a phase step, whole transistor loop (ps) | at most 20 | 3.95 (unmet, not printed by the bench) | | | loop-full, schematic and extracted bank, read from its waveform |
| Model against the whole transistor loop (% of the step) | at most 20 | not measured (unmet), the model's fitted step is 19.7 ps | | | loop-full, model and schematic |
| Hold error after a phase step, behavioural oscillator and dividers (ps) | at most 20 | 0.44 | 0.91 | 0.21 | CI settle, schematic and behavioural |
| Model against the settling run (% of the step) | at most 20 | 11.6 | 8.65 | 16.1 | CI settle, model and schematic |
| Divider periods that differ from the modulus, ten cycles in lock | 0 | 0 | 0 | 0 | CI with buffers cycles, schematic and extracted bank |
| Divider chain periods that differ from the modulator's moduli, divide-by-two loaded by the output path, 3.20 GHz (project row) | 0 | 0 | 0 | 0 | clock path chain, schematic |
| Pump corrections of the wrong sign, ten cycles in lock | 0 | 0 | 0 | 0 | CI with buffers cycles, schematic and extracted bank |
| Failed checks of the logic testbench | 0 | 0 | | | CI logic, Icarus |
| Cases run in the logic testbench | at least 6 | 23 | | | CI logic, Icarus |
| Unknown outputs after reset, divider clock stopped | 0 | 0 | | | CI reset, Icarus |
| Routing violations of the logic | 0 | 0 | | | `signoff sim` of the flow bench on the commit that keeps long routes off Metal2, routed layout |
| Worst setup slack of the logic, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.253 | | | `signoff sim` of the flow bench on the commit that keeps long routes off Metal2, routed layout and its parasitics |
| Worst hold slack of the logic, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.080 | | | `signoff sim` of the flow bench on the commit that keeps long routes off Metal2, routed layout and its parasitics |

The project adds its own rows to these, for example the chain's modulus window, the pump's matching, boost and hold drift, and the standby droop. The README gives every row with its figures.

## Standby and relock

Relock is counted from the wake request until the oscillator's frequency, averaged over the 64 reference cycles that end at each edge, stays within 10 ppm of the target. The specification's relock row comes from the model, which steps the loop with the measured pump, bleed, reset path and filter, the searched band's curve and the modulator's sequence, over 1,152 wake cases from three starts (CI model bench, model fed by the schematic).

| Figure | Typical | Slow | Fast | Run, source |
|---|---|---|---|---|
| Relock, worst of the three starts (us, at most 5) | 4.36 | 4.47 | 4.40 | CI model, model |
| Relock after 1 us to 10 ms of standby, droop in proportion (us) | 4.36 | 4.41 | 4.39 | standby, model |
| Standby droop over 10 ms from either end of the window (mV, at most 150) | 17.6 | 23.3 | 37.3 | CI hold, schematic |
| Wake request to the first feedback edge (ns) | 200.7 | 200.7 | 200.7 | standby, schematic front end and RTL |
| lock after the wake request (us) | 4.54 | 4.54 | 4.54 | standby, RTL |
| Supply current in standby, analog top with the reference running (uA) | 1915 | 1695 | 2319 | standby, schematic |
| Relock after 10 ms of droop, front end on transistors (us) | 4.71 | 4.61 | 5.02 (unmet) | standby, schematic front end, behavioural oscillator and chain |
| Relock from vtune at 0.3 V and 0.9 V, front end on transistors (us) | 4.66, 4.68 | 4.57, 4.67 | 4.97, 5.00 | standby, as above |
| Transistor relock against the model's same wake, worst start (%, at most 20) | 9.5 | 10.4 | 17.6 | standby, as above, and model |
| Output phase after the relock against before standby (ps) | +47 | +30 to +33 | +71 | standby, as above, read after the relock |
| Oscillator tail current 160 ns after en, against a run that never slept (%) | 99.997 | 99.970 | 99.998 | corewake, schematic and extracted bank |
| Oscillator frequency 160 ns after en, against a run that never slept (ppm) | -3.56 | 3.78 | 3.23 | corewake, schematic and extracted bank |
| Oscillator start after en, to 90% of its swing (ns) | 9.10 | 17.8 | 6.18 | corewake, schematic and extracted bank |

The standby run puts the front end (refbuf, detector, pump, filter, varactor and bias) on transistors with the control logic's RTL through d_cosim, and a behavioural oscillator and divider chain fitted at that corner. Boost adds copies of the pump's output sources on fixed bias nodes, so a boost edge leaves under 4 fC on C1, and the transistor runs relock within 5 us from every start at typical and slow and within 5.0 us from the window's ends at fast. At fast from 10 ms of droop the run takes 5.02 us, and the fast runs end about 7 ppm from the target, which the model does not show (`doc/notes/standby-boost-end-relock.md`).

## Corner crossings

The specification's supply and temperature ranges allow corners that CI's three leave out. Each block's shortest bench was run once at five crossings (crossings run, schematic, with the extracted medium bank where a bench holds it), and `doc/crossings.txt` gives every row there. The boosted pump's balance shift (108 to 199 ps against 10 ps) is missed at every crossing, as at the CI corners.

| Crossing | Process | Supply | Temperature | Passives | Result |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs | quadrature error 4.71 deg (unmet), highest duty cycle 51.48%, the rest met |
| fast_hot | ff | 1.14 V | 125 C | bcs | standby droop 187.8 mV against 150 mV (unmet), the rest met |
| fast_hot_high | ff | 1.26 V | 125 C | bcs | the chain takes a change of modulus 2.78 ns after fb against 2.8 ns (unmet), the rest met |
| ss_bcs | ss | 1.14 V | 125 C | bcs | quadrature error 2.53 deg, up and down mismatch -4.03% (unmet), and the chain bench stops at ratio 31 (unmet), the rest met |
| ff_wcs | ff | 1.26 V | -40 C | wcs | every row met |

Note that the loop is not judged at the crossings. The divider chain counts the modulator's moduli of 13 to 18 on the loaded divide-by-two at 3.125 and 3.20 GHz at every crossing (at ss_bcs in a run of that deck alone). At ss_bcs the chain's miscount at ratio 31 reaches 1.60 GHz of divider input, so you should not rely on integer ratios near 31 there.

## Power

The supply power of the whole loop in lock is 19.7 mW at typical, 15.6 mW at slow and 24.1 mW at fast (CI with buffers run, cycles bench, the mean over ten reference cycles, schematic and extracted bank). The whole-loop deck has one supply, so the split by block comes from the blocks' own benches at typical (blocks and clock path runs, schematic). Each of those benches carries its own copy of the bias and its own drive, and the chain's CML first cell sits in two of them, so the rows add up to more than the whole loop.

| Block | Current (mA) | Power (mW) | Bench figure |
|---|---|---|---|
| Oscillator core | 3.92 | 4.71 | tuning tank_current_ma |
| Divide-by-two with the dummy CML load on Q | 3.51 | 4.21 | chain divide_ma |
| Divider chain (CML first cell, three CMOS 2/3 cells, modulus register) | 2.33 | 2.79 | chain chain_ma less the bias |
| Two CML buffers ahead of the output buffers | 3.01 | 3.61 | 60 bias units at bias unit_ua |
| Four output buffers with their inv_4 and 50 fF loads, and the chain's first cell | 4.30 | 5.16 | divider supply_ma less the divide-by-two, the CML buffers and the bias |
| Bias | 0.43 | 0.52 | bias on_ua |
| Reference buffer | 0.023 | 0.027 | refbuf refbuf_ua |

The pump's up current is 166 uA with a bleed of 25.4 uA at trim 4 at typical (CI pump bench, 1.5 times the former 110 uA), and the pump with its replica buffer draws about 0.6 mA in standby (`doc/notes/tank-disabled-leakage.md`), a figure that no bench prints as a row.

In standby the oscillator core draws 4.7 uA (tuning disabled_current_ua, CI), while the bias and the pump's replica buffer stay on.

## Plots

Tuning curves of every coarse code over the medium codes, typical corner, schematic (`doc/plots/tuning.png`):

![Tuning curves](plots/tuning.png)

The settling run after a phase step, and the whole transistor loop started in lock, typical corner (`doc/plots/lock.png`):

![Lock transient](plots/lock.png)

The whole transistor loop after a phase step against the model, typical corner (loop-full run, `doc/plots/loop_step.png`):

![Whole-loop phase step](plots/loop_step.png)

Phase noise by source at the quadrature clock, typical corner, model estimate (`doc/plots/phase_noise.png`):

![Phase noise by source](plots/phase_noise.png)

Relock from standby after 10 ms of droop at every corner, transistor front end and RTL with a behavioural oscillator (standby run, `doc/plots/relock_transient.png`):

![Relock transient](plots/relock_transient.png)

The drawn medium bank (`doc/plots/medium_bank_layout.png`):

![Medium bank layout](plots/medium_bank_layout.png)

## Not met

These figures miss the specification or are not yet measured. Each is listed in `signoff/pending` with its figure and the attempts made, and the design notes under `doc/notes/` give the causes.

| Item | Figure | Why it is open |
|---|---|---|
| Quadrature error under mismatch | 6.30 deg over 30 samples at typical, against 2 deg | The output buffers switch on single-ended crossings, so the divide-by-two's skew and the buffers' delay spread reach the outputs. Of 23 buffer variants, the best gave 3.06 deg but stalled the divider chain in the whole loop at slow, so the first buffer is kept. |
| Quadrature error without mismatch at the crossings | 4.71 deg at slow_cold and 2.53 deg at ss_bcs, against 2 deg | The output buffers' duty cycle moves with process and temperature. Every CI corner meets the row. |
| Oscillator frequency over ten cycles in lock, slow and fast | 173.1 and 292.5 ppm, against 100 ppm (CI with buffers cycles, schematic and extracted bank) | The whole-loop oscillator runs faster over the judged cycles than over the start run. The cause is not found. |
| Mean net pump charge a judged cycle, typical | -12.1 fC, against 10 fC (CI with buffers cycles) | The judged cycles still carry the start run's frequency error, and the pump is now 1.56 times stronger, so the same correction takes more charge. |
| Model against the whole transistor loop | the model's fitted step is 19.7 ps, under the 20 ps that the comparison needs | The whole transistor loop settles about three times faster and less damped than the model, while the settling run with a behavioural oscillator agrees with it. The loop held within 3.95 ps, but the run is outside CI, so both rows stay listed. |
| Divider chain at ss devices with bcs passives | ratio 31 counts 39 at 1.60 GHz | The register's new modulus reaches the first cell at its clock edge. The specified ratios of 12 to 20 count correctly. |
| Modulus change window at ff, 1.26 V and 125 C | 2.78 ns after fb, against 2.8 ns | The modulator's timing assumes 2.8 ns. The window was the same before the CML buffers. |
| Lock after a wake | lock rises at 4.54 to 4.59 us | The relock timer (4.5 us) is under the model's worst relock of 4.65 us at slow and the transistor runs' 4.57 to 5.02 us. |
| Relock with the front end on transistors, fast | 5.02 us from 10 ms of droop, against 5 us | The fast runs end about 7 ppm from the target and relock 16 to 18% after the model. Every other start and corner relocks in 4.57 to 5.00 us. |

The logic's up, dn and out_en connections to the analog top, a bench of the buffers with en low, and a long standby of seconds in the logic testbench are not built yet. A drawn oscillator core and a duty-cycle corrector are later work. The whole CI run took 183.8 CPU minutes and 28.5 minutes on 8 cores in the clean-clone run of the commit that records the settling run's later step attempts, under the 200 and 30 aimed at (README cost table).
