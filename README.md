# Mae-strobe

Mae-strobe is a fractional-N LC clock PLL for a DDR PHY in IHP SG13G2 at 1.2 V. An NMOS cross-coupled LC oscillator runs at 3.05 to 3.20 GHz, and a CML master-slave divide-by-two turns it into quadrature clocks at 1.525 to 1.60 GHz for the command clock, DQS strobes and DQ sampling of a 3.2 Gb/s interface. The oscillator is centred by tiered switched-capacitor banks (15 coarse and 14 medium thermometer units of cap_cmim, each switched by a three-transistor pi-switch from a decoder of kit cells), after the tiered banks of Bai, Lee, Zhang and Rohani, "A 28-nm CMOS 40-GHz High-Resolution Digitally Controlled Oscillator for Automotive Radar Applications", Section II. A third-order MASH sets the modulus of a range-extended chain of 2/3 cells every reference cycle, and a tristate detector and a current-steering pump with a bleed close the loop at 0.8 MHz through a third-order passive filter.

If you are integrating the PLL, start with the datasheet (`doc/datasheet.md`): pins, registers, modes, the specification table at every corner, standby and relock, power by block, plots and what is not met. This README is for working on the design.

Every analog block is a hand-written ngspice subcircuit on the kit's devices under `circuits/`. The modulator is SystemVerilog under `rtl/`, co-simulated in ngspice through d_cosim and Icarus. The loop model is NumPy and SciPy under `model/`.

```
 ref_in --50R--> refbuf --> pfd --> pump --> filter --> vtune
                            ^                              |
                            |        +---------------------v-------+
                            |        | vco_core + varactor + banks | <-- coil pi model (models/coil_pi.spice)
                            |        +--------------+--------------+
                            |                  tank_p, tank_n
                            |                       v
                            |                     div2 --> I, Q --> cml_buffer x2 --> outbuf x4 --> clk_i_p clk_i_n clk_q_p clk_q_n
                            |                    I |   Q --> div23_cml_load (equal load on Q)
                            +---- fb <-- div23_cml --> div23 x3 <-- modulus[4:0] <-- MASH-1-1-1 (rtl/)
```

## Results

Every figure below is from the schematic with the drawn medium bank's extracted netlist in its place (every bench that holds the medium bank simulates the extracted layout), or from the phase-domain model fed by block measurements that the same bench makes at that corner, or from Icarus for the logic. The figures come from the clean-clone run of the commit that wakes the core with kick capacitors (every pump current 1.56 times its former value, the boost copies, R3 at 56 kohm and the core's wake charge), unless a row names another run. The refbuf, bias and tuning rows did not change in that run. The divider and chain rows, and the chain's block figures below, come from `signoff sim signoff/pll.toml divider` and `signoff sim signoff/pll.toml chain` at each corner on the commit that puts CML buffers ahead of the output buffers. The cycles rows (power, divider periods, corrections of the wrong sign, frequency and charge over the judged cycles) come from the clean-clone run with the CML buffers, of the commit after the one that puts them ahead of the output buffers, which changed documents alone. The match bench was run at typical alone, and the standby rows come from `make standby`. The runs use the kit's corner models (typ: tt, 1.2 V, 27 C; slow: ss, 1.14 V, 125 C, res, cap and hbt wcs; fast: ff, 1.26 V, -40 C, bcs). A row marked open is listed in `signoff/pending`.

| Row | Limit | Typical | Slow | Fast | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency over every code and the control window | at most 3.05 GHz | 2.73 | 2.62 | 2.82 | tuning, schematic and extracted bank |
| Highest frequency | at least 3.20 GHz | 3.53 | 3.45 | 3.59 | tuning, schematic and extracted bank |
| Least overlap of adjacent bands | at least 30% | 54.6 | 47.1 | 60.3 | tuning, schematic and extracted bank |
| Medium bank DNL, 3.125 GHz over codes 0 to 14 | at most 0.5 LSB | 0.0036 | 0.0033 | 0.0039 | bank, extracted layout |
| Medium bank quality factor, every unit on (project row) | at least 20 | 38.7 | 25.6 | 51.0 | bank, extracted layout |
| Quadrature error, worst of 30 mismatch samples | at most 2 deg | 6.30 (open) |  |  | divider, schematic |
| Quadrature error without mismatch (project row) | at most 2 deg | 1.34 | 1.44 | 0.41 | divider, schematic |
| Lowest duty cycle, 30 mismatch samples, and without mismatch | at least 48.5% | 49.73, 50.21 | 49.67 | 50.01 | divider, schematic |
| Highest duty cycle, 30 mismatch samples, and without mismatch | at most 51.5% | 50.80, 50.32 | 49.99 | 50.06 | divider, schematic |
| Reference spur | at most -40 dBc | -65.1 | -68.3 | -62.0 | pump, schematic and extracted bank |
| ref_clk duty cycle, full and smallest reference swing | at least 40% | 50.1, 50.1 | 50.1, 50.2 | 50.1, 50.1 | refbuf, schematic |
| Phase margin, worst over the searched band's window (0.3 to 0.9 V) and the lock voltage, with the sampling delay | at least 50 deg | 58.6 | 54.1 | 59.1 | model, model fed by the schematic, with the oscillator's gain in place and the pump's charge slope |
| Phase margin of the drawn filter alone at the loop's nominal gain, 40 MHz/V and a charge slope of 132 uA (project row) | at least 50 deg | 57.2 | 53.3 | 59.6 | filter, schematic |
| Loop bandwidth at the lock voltage, at the trim that the logic takes (trim 3, 4 and 4) (project row) | 0.68 to 0.92 MHz | 0.717 | 0.795 | 0.765 | model, model fed by the schematic, with the oscillator's gain in place and the pump's charge slope |
| Integrated jitter, 10 kHz to 100 MHz (estimate) | at most 1.5 ps | 1.34 |  |  | model, model fed by the schematic |
| Relock from standby, worst of 10 ms of standby and either end of the window | at most 5 us | 4.34 | 4.67 | 4.31 | model, model fed by the schematic, with the divider's first periods as the logic gives them and the measured charge of each boost edge |
| Worst near-integer fractional spur (stretch) | at most -45 dBc | -46.7 | -47.9 | -44.4 (missed, stretch) | model, model fed by the schematic |
| Power over ten reference cycles in lock | at most 90 mW | 19.7 | 15.6 | 24.1 | cycles, schematic and extracted bank, clean-clone run with the CML buffers |
| Divider periods that differ from the modulus | 0 | 0 | 0 | 0 | cycles, schematic and extracted bank, clean-clone run with the CML buffers |
| Pump corrections of the wrong sign, each cycle against the one before | 0 | 0 | 0 | 0 | cycles, schematic and extracted bank, clean-clone run with the CML buffers |
| Oscillator frequency over the ten judged cycles, from the target | within 100 ppm | 81.3 | 173.1 (open) | 292.5 (open) | cycles, schematic and extracted bank, clean-clone run with the CML buffers |
| Mean net pump charge a judged cycle | within 10 fC | -12.1 (open) | -7.98 | -3.68 | cycles, schematic and extracted bank, clean-clone run with the CML buffers |
| Hold error after a phase step, behavioural oscillator and dividers | at most 20 ps | 0.439 | 0.915 | 0.214 | settle, schematic and behavioural |
| Model against the settling run | at most 20% | 11.6 | 8.65 | 16.1 | settle, model and schematic |
| Drift of the time error over the settling run's last microsecond | within 5 ps | 1.93 | 4.12 | 0.825 | settle, schematic and behavioural |
| Spread of the feedback buffer's delay over the settling run | at most 1 ps | 0.657 | 0.262 | 0.685 | settle, schematic and behavioural |
| Hold error after a phase step, whole transistor loop | at most 20 ps | 3.95 (open, not printed by the bench) |  |  | loop (`make loop-full`, outside CI) on the commit that sizes the run from the model, schematic and extracted bank, read from its waveform by `doc/plots/loop_step_plot.py` |
| Model against the whole transistor loop | at most 20% | not measured (open): the fitted step is 19.7 ps of 150 |  |  | loop (`make loop-full`, outside CI), model and schematic |
| Divider chain periods against the modulus, ratios 8 to 31 at 1.90 and 1.25 GHz | 0 | 0 | 0 | 0 | chain, schematic |
| First divider chain period after rst_div against the modulus | 0 | 0 | 0 | 0 | chain, schematic |
| Divider chain periods against the modulator's moduli (13 to 18), divide-by-two loaded as the analog top loads it, 3.20 GHz (project row) | 0 | 0 | 0 | 0 | chain, schematic |
| Modulus change window after fb, ratio 8 at 1.90 GHz | at least 2.8 ns | 2.86 | 2.92 | 2.81 | chain, schematic |
| Standby droop over 10 ms from either end of the window | at most 150 mV | 16.1 | 42.8 | 37.0 | hold, schematic |
| Up current when the detector is released after a wake | 98 to 102% | 99.99 | 99.99 | 100.0 | wake, schematic |
| vtune at the release against C1's standby level | within 5 mV | 0.558 | 0.037 | 1.11 | wake, schematic |
| Bleed into out while the detector is held in reset | at most 100 nA | 2.65e-09 | 9.28e-07 | 5.07e-12 | wake, schematic |
| Relock from standby, worst of 10 ms of droop, 0.3 V and 0.9 V, transistor front end with the logic's RTL (project row) | at most 5 us | 4.64 | 4.65 | 4.86 | standby (`make standby`, outside CI, one run a start and corner) on the commits that match the pump's steering drivers, schematic and behavioural |
| Relock of the transistor run against the model's same wake, worst of the three starts (project row) | at most 20% | 8.2 | 9.9 | 13.8 | standby (`make standby`, outside CI) on the same commits, schematic and model |
| Oscillator tail current 160 ns after a wake, against a run that never slept | 99 to 101% | 99.997 | 99.970 | 99.998 | corewake, schematic and extracted bank |
| Oscillator frequency 160 ns after a wake, against a run that never slept | within 100 ppm | -3.56 | 3.78 | 3.23 | corewake, schematic and extracted bank |
| Oscillator start after en, to 90% of its swing at the release | at most 100 ns | 9.10 | 17.8 | 6.18 | corewake, schematic and extracted bank |
| Up and down mismatch, worst of 30 mismatch samples | within 3% | -1.28 |  |  | match, schematic |
| Up and down mismatch, worst over 0.3 to 0.9 V | within 3% | -0.303 | -2.14 | -0.326 | pump, schematic and extracted bank |
| Bleed, share of the pump current | 12.5 to 20% | 15.2 | 15.3 | 15.2 | pump, schematic |
| Detector reset path | 0.4 to 1.0 ns | 0.630 | 0.879 | 0.471 | pump, schematic |
| Boost ratio | 1.8 to 2.2 | 1.94 | 1.93 | 1.93 | pump, schematic |
| Share of R1 shorted by boost | 40 to 50% | 44.5 | 44.4 | 44.5 | pump, schematic |
| Charge on out over 100 cycles after boost rises, beyond the boosted steady charge (project row) | within 4 fC | -0.70 | -1.62 | 1.06 | pump, schematic |
| Charge on out over 100 cycles after boost falls, beyond the normal steady charge (project row) | within 4 fC | 1.35 | 1.12 | 1.27 | pump, schematic |
| Balance point with boost high less with boost low, 0.6 V and trim 4 (project row) | within 10 ps | 130.8 (open) | 128.2 (open) | 145.9 (open) | pump on the commit that runs both boost states as one deck, schematic |
| Hold drift over 10 ms at 125 C from 0.6 V | within 30 mV | 4.96 | 0.382 | 19.3 | pump, schematic |
| Replica buffer error at trim 7 with boost | at most 20 mV | 9.05 | 8.54 | 10.7 | pump, schematic |
| Bias start-up | 1 | 1 | 1 | 1 | bias, schematic |
| Change of the modulator's jitter with 3% pump mismatch | within 5% | 1.5 |  |  | model, model fed by the schematic |
| Least detector time error with the bleed, fraction 0xA001 | at least 0 ps | 263.1 |  |  | model |
| Failed checks of the logic bench | 0 | 0 |  |  | logic, cocotb on Icarus around a behavioural plant |
| Cases run in the logic bench | at least 6 | 23 |  |  | logic |
| Lock after the wake request, latest wake of the logic bench | at most 5 us | 4.59 |  |  | logic |
| Outputs unknown after reset, divider clock stopped | 0 | 0 |  |  | reset, Icarus |
| Violations left after detailed routing, logic through the kit's OpenROAD flow | 0 | 0 |  |  | flow, routed layout |
| Worst setup slack of the routed logic, slow and fast Liberty, 5% derate | at least 0 ns | 0.253 |  |  | flow, routed layout and its extracted parasitics |
| Worst hold slack of the routed logic, slow and fast Liberty, 5% derate | at least 0 ns | 0.080 |  |  | flow, routed layout and its extracted parasitics |

The flow rows come from `signoff sim signoff/pll.toml flow` on the commit that keeps long routes off Metal2, and the flow times its own slow and fast corners, so they stand in the typical column.

The settling run fits a behavioural oscillator to the loaded tank's frequency at vlo, vmid and vhi of the searched band at its own corner, and its behavioural divider runs at the mean ratio of 31.25 with no modulator, so quantization noise is not in that run. The detector, pump, filter, varactor load, receiver and bias are transistors. The reference source sits at half the supply through the operating point, so that the AC-coupled receiver starts with its delay settled (139 ps at typical) instead of drifting by about 90 ps over the first 0.5 us (`doc/notes/settle-run-cost.md`). It lasts 4 us at a 20 ps step limit, and its hold window and drift are judged over its end. At 50 ps the step grid moved the feedback buffer's delay by 5 to 13 ps from cycle to cycle and made 29.8 ps of drift at fast (`doc/notes/settle-run-cost.md`), so the run now also prints that delay's spread. At 20 ps the time error still creeps by 3.8, 5.5 and 6.6 ps over the last microsecond at typical, slow and fast with the drawn bank while vtune holds within 0.5 mV, and the part that moves is not found (`doc/notes/settle-drift-4us.md`).

The ten-cycle run starts the whole transistor loop from the band that a search on the loaded tank selects. A first whole-loop run, held in reset for 46 ns, times the oscillator over the two whole divider periods after the paired feedback edge and shifts the band's tuning curve to it. The reference is then placed so that the judged time errors, less the modulator's accumulated quantization, average at the balance point that the switching pump keeps, measured by the detector and pump at two time errors, and the ten reference cycles after the first are judged. The first divider period after the kick runs slow of the rest, so it is left out (`doc/notes/cycles-start-frequency.md`). The modulator runs from its RTL through d_cosim. A pump correction is judged against the cycle before it (`doc/notes/cycles-sign-reference.md`).

The whole transistor loop after a phase step is `make loop-full`, outside CI. The run is sized from the model: the loop's zero leaves a slow tail after the undershoot, so the bench asks `model/loop_plan.py` for the time after which the model's residual stays inside the 20 ps hold bar and adds the 32-cycle hold window. With a 150 ps step at typical that gave 1.01 us and a run of 1.33 us after the step. Its one run so far, on the commit that sizes the run from the model (before the buffer's select PMOS and the narrower ratio registers, schematic and extracted bank), took 249,127 time steps at 42.4 ms a step for the loop deck, about 3.2 hours on one core with the operating point and the start run, on a machine that ran other jobs beside it.

The loop settled and held. Read from its waveform by `doc/plots/loop_step_plot.py`, the time error less quantization started 96 ps late of its final value (not the 150 ps placed, because the start run's frequency correction and the placement are not exact), fell through an undershoot of about 37 ps at 0.27 us and held within 3.95 ps peak to peak over the last 32 cycles. The response is far faster and less damped than the model's. Fitted with the measured gain, pump current and filter, the model's step came out at 19.7 ps, under the 20 ps that the comparison needs, so the bench stopped without printing its figures and both rows read as not measured. Of the model loops with one to six times the measured gain, four times (2.1 MHz, 41 degrees) fits best, with a largest difference of 37% of the step. The settling run, whose oscillator and dividers are behavioural, agrees with the model within 14.9%, so the difference lies in the transistor oscillator, the divider chain or their coupling to the pump and bias, and it is not found yet (`doc/notes/loop-full-model-agreement.md`).

![Whole transistor loop after a phase step](doc/plots/loop_step.png)

Block figures that no row judges, from the same runs:

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Searched band (coarse, medium) | 5, 12 | 4, 7 | 7, 11 | model |
| Lock voltage of the searched band (V) | 0.640 | 0.509 | 0.553 | model |
| Oscillator gain at the lock voltage (MHz/V) | 39.0 | 39.1 | 37.4 | model |
| Pump current at trim 4 (uA) | 110.2 | 98.3 | 123.6 | model |
| Balance point that the switching pump keeps (ps) | 1542 | 1472 | 1554 | model |
| Net charge against time error, slope (uA) | 84.7 | 76.6 | 96.7 | model |
| Reference receiver delay (ps) | 68 | 109 | 34 | model |
| Tank current (mA) | 3.92 | 3.50 | 4.38 | tuning |
| Core current with en low (uA) | 4.7 | 4.1 | 5.6 | tuning |
| Bias unit current (uA, 50 nominal) | 50.1 | 45.8 | 55.5 | bias |
| Pump current times R1, against typical | 1.000 | 1.026 | 0.989 | bias |
| Modulus loop between the first two 2/3 cells at 1.90 GHz (ps, 526 available) | 275 | 355 | 218 | chain |
| Modulus register setup time (ps) | 52 | 79 | 24 | chain |
| Differential amplitude of the loaded divide-by-two and of the first cell's clock at 3.20 GHz (mV) | 451, 342 | 390, 306 | 478, 347 | chain |

## Crossing corners

CI runs every bench at the three corners above. The specification's ranges (1.2 V plus or minus 5%, -40 to 125 C) also allow crossings that those corners leave out, so each block's shortest bench is run once at five more corners, outside CI. `make crossings` runs them through `signoff sim` with `benches/crossings.toml`, which includes `signoff/pll.toml` and adds the corners, and with `benches/crossings_bank.toml` for the drawn medium bank. It runs three benches at a time, one corner each (`benches/crossings.tcl`), and `measure/crossings.py` writes every row's figure against its limit, and every bench that stops, into `doc/crossings.txt`.

| Corner | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot | ff | 1.14 V | 125 C | bcs |
| fast_hot_high | ff | 1.26 V | 125 C | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |

The two corners that set the passives against the transistors keep the supply and temperature of the slow and fast corners, so the passives are the only change from a corner that CI runs. The benches are tuning, pump, chain, divider without its mismatch samples, wake, refbuf, hold, bias and the bank bench on the extracted medium bank. At the crossings the chain bench counts the loaded divide-by-two at 3.125 and 3.20 GHz of oscillator (`CHAIN_LOADED_GHZ`). The model, settle and cycles benches are not run at the crossings, because of their cost.

The figures come from `make crossings` on the commit that puts CML buffers ahead of the output buffers (five runs at a time, schematic, with the extracted medium bank in the tuning, pump and bank benches). The chain and divider benches were run again at the five crossings after the chain's decks got their shunt and the first cell its charge-cancelling device, and the table's 45 runs took 108.6 CPU minutes in all. Every row of the tuning, wake, refbuf, bias and bank benches is met at every crossing. These rows are not, and each case is open in `signoff/pending`:

| Crossing | Bench | Row | Figure | Limit |
|---|---|---|---|---|
| slow_cold | divider | quadrature_corners | 4.71 deg | at most 2 deg |
| ss_bcs | divider | quadrature_corners | 2.53 deg | at most 2 deg |
| fast_hot_high | chain | chain_modulus_window | 2.78 ns | at least 2.8 ns |
| ss_bcs | chain | every chain row | bench stops at ratios 31 and 8 with 1.90 GHz of divider input (a period of 40 input cycles) | 0 periods in error |
| ss_bcs | pump | pump_mismatch | -4.03% | within 3% |
| fast_hot | hold | hold_droop | 187.8 mV | at most 150 mV |
| every crossing | pump | boost_balance_shift | 108 to 199 ps | within 10 ps |

The divider's misses come from the output buffers' duty cycle, which moves with process and temperature (`doc/notes/crossing-divider-duty.md`). At slow_cold the highest duty cycle is 51.48%, inside its limit of 51.5% by 0.02%. At ss_bcs the chain miscounts ratio 31 at 1.60 to 1.815 GHz of divider input, inside the oscillator's range, so the loop cannot be trusted at that crossing. There the register's new modulus reaches the first cell at its clock edge at the end of a ratio-31 period (`doc/notes/crossing-chain-register.md`). The bench stops there before it reaches its loaded deck, and that deck run alone at ss_bcs counted every period at 3.125 and 3.20 GHz (`signoff sim` of the loaded deck alone on the same commit). At fast_hot_high the chain still takes a change of modulus only 2.78 ns after fb, short of the 2.8 ns that the modulator's timing assumes, as it was before the CML buffers. The pump's up and down mismatch, the worst over 0.3 to 0.9 V of out, fails at ss_bcs (pump-mismatch-ss-bcs), and the standby droop at fast_hot is over its budget (standby-leak-crossings). Neither run was probed further.

Four cases were mended at the crossings. At slow_cold the replica buffer's NMOS-only select passed the top of the window only in subthreshold, so the hold bench read 8236 mV of droop, and the select now has a PMOS beside it (8.0 mV, `doc/notes/crossing-buffer-select-cold.md`). The bias bench's start-up deck rang under trapezoidal integration at slow_cold and now uses gear (`doc/notes/crossing-bias-start-ringing.md`). The tuning bench's capacitance deck met a singular first matrix at fast_hot, and the bias bench's operating point did so at ss_bcs, so both decks now carry a 1 Tohm shunt on every node (`doc/notes/crossing-tuning-ac-singular.md` and `doc/notes/crossing-bias-op-singular.md`). The project row bias_settle in `benches/crossings.toml` keeps the bias outputs settled within the 640 ns of the BIAS state at every crossing.

## Medium bank layout

The medium bank is the one drawn block. `make layout` runs `layout/medium_bank.py` with KLayout's Python, which places the kit's cap_cmim, sg13_lv_nmos and ptap1 PCells and 35 kit standard cells and wires them by computed coordinates into `build/gds/medium_bank.gds`. Seven units sit on each side of a tank_p spine on TopMetal1, the right column a mirror of the left, and every unit has the same TopMetal1 straps to tank_p and to an outer tank_n spine. The decoder is one row of kit cells below the array. Each column's 14 thermometer lines and its vdd and vss run the whole height of the column on Metal4, so every unit crosses the same 16 lines. A grounded Metal5 shield lies between the rows and outside the end rows, so every bottom plate sees the same surroundings. The filler under the decoder's vdd taps is the kit's fill cell without its dummy poly, because a floating net stopped the loop's operating point at slow (`doc/notes/layout-tuning-slow-op.md`).

![Medium bank layout](doc/plots/medium_bank_layout.png)

`signoff/medium_bank.toml` judges the drawn block alone (kind analog), and `signoff/pll.toml` gives it its layout key, so every loop bench simulates the netlist that signoff extracts from the GDS. The bank bench (`benches/bank.tcl`) drives the tank nodes differentially at 3.125 GHz at the coil's centre-tap level and steps the code from 0 to 14. The table comes from `signoff sim signoff/medium_bank.toml bank` at each corner, on the extracted layout and, with `--schematic`, on the schematic.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Differential nonlinearity, extracted (LSB, at most 0.5) | 0.0036 | 0.0033 | 0.0039 |
| Mean step, extracted (fF) | 9.83 | 10.96 | 8.69 |
| Mean step, schematic (fF) | 11.02 | 12.20 | 9.82 |
| Capacitance at code 0, extracted and schematic (fF) | 54.8, 26.7 | 56.4, 27.6 | 53.1, 25.9 |
| Quality factor at code 14, extracted and schematic | 38.7, 38.1 | 25.6, 25.2 | 51.0, 50.1 |

The drawn block is 71.5 by 81.8 um, DRC has no error and LVS matches 200 devices and 8 ports. The extracted wiring adds 17.6 fF on tank_p and 27.1 fF on tank_n, because tank_n runs in two outer spines and a bar. The bottom plates' wiring to ground raises each unit's off capacitance, so the drawn step is 11% smaller than the schematic's (`doc/notes/layout-plate-wiring.md`). The tank's 30 fF estimate on each node is kept for the wiring between the blocks, which is not drawn.

The tuning bench runs the schematic bank beside the extracted one in its .ac deck, takes each bank's current from both tank sides, and reads both banks through its fit of frequency on bank capacitance. It prints the frequency of the drawn bank less that of the schematic at the searched coarse code and 0.6 V, at medium codes 0, 7 and 14. The figures below are from `signoff sim signoff/pll.toml tuning --corner typ,slow,fast` of the commit that takes both sides (extracted medium bank, other blocks schematic).

| Medium code | Typical | Slow | Fast |
|---|---|---|---|
| 0 | -27.4 MHz | -28.9 MHz | -26.3 MHz |
| 7 | -18.2 MHz | -19.0 MHz | -17.7 MHz |
| 14 | -9.9 MHz | -10.1 MHz | -9.8 MHz |

The shift moves the bands that the loop benches search (typical 6, 9 to 5, 12, slow 4, 9 to 4, 7 and fast 8, 8 to 7, 11), and the loop is designed from the extracted bank's measured figures at each corner. The tuning rows stay met: 2.73 to 3.53 GHz at typical, 2.62 to 3.45 GHz at slow and 2.82 to 3.59 GHz at fast, with 54.6, 47.1 and 60.3% of band overlap.

## Phase noise

The integrated jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench makes it at the typical corner from decks that it runs at the searched band and lock voltage (`benches/lib/noise.tcl`), and `model/noise.py` carries every source through the loop's transfer functions with the fitted filter, the measured oscillator gain and pump current, a ratio of 31.25 and half a reference period of sampling delay.

| Source | How it is found |
|---|---|
| Oscillator | 24 charge kicks in one transient of the loaded tank at 200 steps a cycle give the impulse sensitivity, and .noise at 12 bias points of the cycle, at the carrier and at five points a decade from 1 kHz to 100 MHz, gives each device's noise into both tank nodes, so the tail mirror's filter shows at every offset |
| Pump and bleed | .noise of the output current with the pump off, up alone and both on, weighted by the share of the reference period that each state lasts |
| Filter | .noise of vtune with the filter and varactor |
| Reference receiver | .noise of the first stage at its threshold, over the slope of the 200 ps reference edge |
| Detector, divider and output path | sqrt(kT/C) over the edge slope of each CMOS stage, an estimate that is not simulated |
| Modulator | the MASH's feedback edge errors through a cycle-by-cycle pump with the measured up, down and bleed currents, over 262,144 reference cycles at fractions 0xA000 and 0xA001 |

The figures below come from the model bench in the clean-clone run of the commit that wakes the core with kick capacitors, at typical (band coarse 5 and medium 12, lock at 0.640 V, 42.8 MHz/V in place, pump trim 3 with a charge slope of 110 uA, loop bandwidth 0.72 MHz).

| Source | Jitter, 10 kHz to 100 MHz (ps rms) |
|---|---|
| Oscillator, tail mirror and bias | 0.93 |
| Oscillator, cross pair, coil, banks, varactor and divider load | 0.11 |
| Modulator quantization | 0.78 |
| Pump | 0.48 |
| Bleed | 0.20 |
| Pump reference | 0.05 |
| Loop filter | 0.14 |
| Reference receiver, detector, dividers and output path (estimates) | 0.04 |
| Total (limit 1.5 ps) | 1.34 |

The phase noise at 1 MHz is -111.0 dBc/Hz at the quadrature clock. The tail and bias term is mostly the thermal noise of the tail mirror's 200 kohm filter resistor and the bias block's flicker above the filter's corner (`doc/notes/noise-tail-bias-flicker.md`).

With the pump's up and down currents 3% apart, the modulator's jitter stays within 1.5% of its matched value, because the bleed keeps the detector on one side (least time error 273 ps at fraction 0xA001). `doc/plots/phase_noise.png` shows the phase noise by source from a development run of the same steps at typical.

## Standby and relock

In standby the logic gates the modulator's clock first, then takes en low with the detector held in reset and the hold switch open. The bias (en_bias) and the pump's replica buffer stay on, so vbuf holds the varactor side, and the pump's sources keep running into vbuf so that the full up current is there at the release. The oscillator's footer alone switches the core, and its tail gates keep their filtered bias. On wake, the divider is released on the 16th reference edge and the detector just after it, and boost doubles the pump and shorts 45% of R1 for 300 reference cycles.

Relock is counted from the wake request until the frequency error, averaged over the 64 reference cycles that end at that time, stays under 10 ppm. The model bench runs a time-stepped loop at every corner with the measured pump, bleed, reset path and filter, the searched band's curve over 0.3 to 0.9 V and the modulator's sequence, from three starts: 10 ms of standby with the droop that its hold deck measures, and vtune at either end of the control window.

The divider restarts as the logic releases it. The modulus register keeps INT plus the modulator's last output through standby. From standby entry until the first feedback edge after the release, the divider domain presents INT + 1 in its place, and the chain takes each value one period late, so the first two periods after a wake run at INT + 1 and the third at INT plus the held output. INT + 1 gave the shortest worst relock of INT, INT + 1, INT + 2 and the held register (`doc/notes/relock-first-periods.md`). The modulator then resumes from its held state with the wake phase added to its first step. Each start is judged over every state that the modulator can hold at the bench's fraction (16 at 0xA000, held outputs -2 to +3), 8 wake phases and a delay of 0, 0.75 or 1.5 ns from the release to the first feedback edge, and the figure is the worst of these 1,152 cases. The delay covers the chain bench's first edge, -0.22 to +0.62 ns after the release plus the loaded periods, and an estimate for the sequencer's flop and the rst_div buffer.

The figures below come from the model bench in the clean-clone run of the commit that wakes the core with kick capacitors, with INT + 1 for the first two periods, the oscillator's gain in place, the pump's charge slope and the measured charge of each boost edge, model fed by the schematic.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Relock, worst case (us) | 4.34 | 4.67 | 4.31 |
| Relock from 10 ms of standby with the hold bench's droop (us) | 4.33 | 4.33 | 4.31 |
| Relock from vtune at 0.3 V (us) | 4.34 | 4.37 | 4.31 |
| Relock from vtune at 0.9 V (us) | 4.32 | 4.67 | 4.31 |
| Worst held output, wake phase and release delay | -1, 0, 0 ns | +3, 16384, 1.5 ns | +1, 8192, 0 ns |
| First feedback edge after the reference edge, over every case (ns) | 0.24 to 1.74 | 0.24 to 1.74 | 0.24 to 1.74 |
| Phase margin in boost, worst over the window (deg) | 56.0 | 53.7 | 53.0 |
| Oscillator gain at 0.3 V, lock voltage and 0.9 V, scaled to the gain in place (MHz/V) | 31.0, 43.5, 34.6 | 31.9, 42.6, 32.7 | 23.4, 39.2, 34.4 |

The fractional spur is the worst line at 1/256, 1/64 and 1/16 of the reference either side of an integer, at the quadrature output.

With the register's held output in the first two periods, a held output of -2 put the first edge 1.68 ns early and the slow corner took 5.28 us from 0.3 V. The wake relock timer (450 cycles, 4.5 us from the wake request) was the worst case of 4.49 us rounded up, and is now under the model's 4.67 us at slow (lock-after-wake in `signoff/pending`). The logic bench's behavioural plant relocks more slowly than the model in some wakes (`doc/notes/logic-wake-plant-relock.md`, and lock-after-wake in `signoff/pending`).

### Oscillator wake

In standby the footer holds the oscillator core off while the tail gates keep their filtered bias. The tail's channel empties behind the open footer, and on wake it takes about 0.77 pC from the gate line. Four capacitors on the gate line (0.47 pF for the fixed fingers and one for each trim section) are kicked from 0 to vdd as the footer closes and return that charge, so the diode only trims the rest through the 8u bypass, which is held for about 90 ns after en (115 ns at slow). The filter capacitor stays wired to the gates, because it sets their ripple at twice the oscillation frequency and so the awake frequency. The kick drivers let go when the bypass opens, so the awake core sees only their floating plates, and the tuning bench's figures are unchanged.

The corewake bench compares the wake with a run that never slept. That run starts with en high from an operating point at rest, with the bypass delay discharged, and both runs are read over the same window 155 to 165 ns after en. A start kicked by 0.4 V across the tank left the off bank units' plates 0.2 V above their standby level and the frequency 400 to 700 ppm off (design note "Oscillator tail short after a wake"). With the filter capacitor made 10 times larger, the bench at typical reads 100.03%, -11.0 ppm and a start of 8.92 ns (a copy of the core that is not kept).

### Standby on transistors

The standby bench (`benches/standby.tcl`, run by `make standby` and kept out of CI for its cost) wakes the loop with the front end on transistors (refbuf, detector, pump, filter, varactor and bias) and the whole control logic's RTL through d_cosim (`rtl/standby_top.sv` around `pll_control`), so en, en_bias, rst_pfd, rst_div, hold, boost, preset, trim and the modulus come from the logic as the product drives them. The oscillator is behavioural and follows the relock model's tuning curve of the searched band at that corner (tank transients at 0.3 to 0.9 V with the divider load, their slope scaled to the gain measured in place), and it stops while en is low. The divider chain is behavioural too. It counts the oscillator's cycles from the release with the moduli that the logic presents, each one period late as the chain takes them, and its first edge comes 0.75 ns after the reference edge of the release, the middle of the relock model's three delays. The logic's lock detector reads the transistor detector's up and dn.

Each run places the logic in CLOSE with the codes and trim chosen, as the gain step leaves it, and lets it release the divider from the lock voltage. The standby pin rises 120 reference cycles after that release. The logic gates the modulator, holds the detector in reset, opens the hold switch and takes en low. The pin falls 20 cycles after en, and through the first 16 of those cycles C1 and the pump node are pulled to the start with C1's lower plate at ground. The start is the lock voltage plus the hold bench's 10 ms droop of C1 (the worse of its two ends), or vtune at 0.3 or 0.9 V. The logic then wakes, releases the divider on the 16th reference edge, boosts the pump for 300 cycles and raises lock after its timer. The run ends 5.6 us after the wake.

Relock is judged as the model judges it, on the oscillator's frequency over the 64 reference cycles that end at each edge, counted from the reference edge that raises en. The error must stay under 10 ppm from the relock to the end of the run, with at least 50 reference cycles after it (the model asks for 300). A run that never meets this reads as its whole length after the wake, which fails the row. For the same wake the bench also runs the relock model with the modulator state that the logic held, its wake phase, the 0.75 ns delay and the run's start, and prints the model's worst over its 1,152 cases for that start.

The run's step limit is 50 ps. Every edge of the run, the behavioural feedback edge included, is placed by that limit, so the feedback edges move by 5 to 13 ps from cycle to cycle as they do in the settling run at 50 ps (`doc/notes/settle-run-cost.md`). An edge error of 10 ps moves about 1 fC of pump charge, which the filter turns into a vtune step of about 25 uV. The frequency error is read from the behavioural oscillator's phase, which the simulator integrates between time points without any edge, so the grid enters the relock time only through those charges.

The figures below come from `STANDBY_STARTS=START signoff sim benches/standby.toml standby --corner CORNER`, one run for each start and corner, on the design with the boost copies, the pump at 1.56 times its former currents and R3 at 56 kohm (the commit that widens the pump's set switch, run with the former 2 um set switch), transistor front end and bias with the logic's RTL, behavioural oscillator and chain on the oscillator's gain in place, and the model figures from the same bench's decks. The logic takes pump trim 3 at typical and trim 4 at slow and fast.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Relock after 10 ms of droop, transistor run (us) | 4.71 | 4.61 | 5.02 (open) |
| Relock from vtune at 0.3 V, transistor run (us) | 4.66 | 4.57 | 4.97 |
| Relock from vtune at 0.9 V, transistor run (us) | 4.68 | 4.67 | 5.00 |
| Relock model, the same wakes (us) | 4.30, 4.31, 4.29 | 4.28, 4.32, 4.23 | 4.27, 4.27, 4.27 |
| Transistor run against the model's same wake, worst of the three starts (%) | 9.5 | 10.4 | 17.6 |
| Relock model, worst of 1,152 wakes from each start (us) | 4.33, 4.35, 4.32 | 4.33, 4.37, 4.67 | 4.31, 4.31, 4.31 |
| Error at the end of the run, 64 cycles (ppm) | -3.9, -4.2, -4.2 | -4.7, -1.1, -7.3 | -7.5, -6.8, -7.2 |
| Lock after the wake request, logic's own (us) | 4.54 | 4.54 | 4.54 |
| Output phase after the relock against before standby (ps, at the divider input's half rate) | +47.5, +47.0, +48.2 | +29.7, +29.8, +33.3 | +71.2, +71.4, +71.3 |
| Supply current in standby, front end and bias in the run (uA) | 1823 | 1620 | 2054 |
| Supply current in standby, analog top with the reference running (uA) | 1915 | 1695 | 2319 |
| CPU minutes of each run, nine at once on 8 cores | 52 | 48 to 50 | 58 |

The three figures in a cell are from 10 ms of droop, 0.3 V and 0.9 V. With boost no longer moving the pump's bias nodes, every start at typical and slow relocks within 5 us, and the transistor runs agree with the model within 20% at every corner. The fast corner's runs end about 7 ppm from the target, a frequency offset that the model's runs do not carry, and relock 0.7 us after the model (16 to 18%), so the start after 10 ms of droop missed 5 us by 0.02 us. The logic raises lock 4.54 us after the request, before the transistor run has relocked at every start (lock-after-wake in `signoff/pending`).

The output phase is now read from the cycles after the relock, so it no longer carries the loop's settling. It comes back 30 to 71 ps (17 to 40 degrees of the 640 ps period) from where it was before standby, the same for the three starts at each corner, so it is left by the wake and not by where vtune starts. The standby current rose by about 0.5 mA from the former runs, because the pump's sources and their boost copies run into vbuf through standby at 1.56 times the former currents.

The boosted pump balanced about 190 ps later than the normal pump, so the end of boost stepped the loop's phase. Each steering switch, main or boost copy, now has an identical driver on the detector output of its own polarity, which takes 40 to 90 ps off that step. The runs below are from the commits that match the drivers, one run a start and corner, transistor front end and bias with the logic's RTL, and every start relocks within 5 us (`doc/notes/standby-boost-balance.md`). The boosted balance is still 130 to 146 ps late on the pump bench, because the pump node's ripple doubles in boost (boost_balance_shift in `signoff/pending`).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Relock after 10 ms of droop, transistor run (us) | 4.64 | 4.57 | 4.86 |
| Relock from vtune at 0.3 V, transistor run (us) | 4.54 | 4.59 | 4.86 |
| Relock from vtune at 0.9 V, transistor run (us) | 4.58 | 4.65 | 4.85 |
| Relock model, the same wakes (us) | 4.29, 4.31, 4.28 | 4.28, 4.32, 4.23 | 4.27, 4.27, 4.27 |
| Transistor run against the model's same wake (%) | 8.2, 5.3, 7.0 | 6.8, 6.3, 9.9 | 13.8, 13.8, 13.6 |
| Relock model, worst of 1,152 wakes from each start (us) | 4.33, 4.34, 4.32 | 4.33, 4.37, 4.67 | 4.30, 4.30, 4.30 |
| Error at the end of the run, 64 cycles (ppm) | -3.5, -2.7, -2.2 | -4.8, +1.0, -5.0 | -4.4, -4.4, -4.4 |
| Output phase after the relock against before standby (ps) | +45.1, +43.9, +45.6 | +26.9, +26.0, +31.4 | +69.7, +69.7, +69.7 |
| CPU minutes of each run, three at once | 35 to 36 | 31 | 46 to 47 |

Before the boost copies, no run had relocked 5.62 us after the wake, because the end of boost moved the frequency by up to 790 ppm (`doc/notes/standby-boost-end-relock.md`, and `doc/notes/frontend-boost-bias-edge.md` for the fix).

`doc/plots/relock_transient.png` shows vtune and the frequency error of these runs, drawn by `doc/plots/relock_plot.py` from the bench's run folders.

![Relock from standby](doc/plots/relock_transient.png)

The run leaves out the oscillator core's own wake, because the behavioural oscillator runs on its curve as soon as en rises. The corewake bench finds the core's tail current within 0.04% and its frequency within 3 ppm of a run that never slept at the release. It also leaves out the divider chain's first period on transistors (see wake-divider-phase in `signoff/pending`), the output buffers, and the temperature and leakage of a real 10 ms standby, which comes in only as the hold bench's droop on C1. vtune starts from the replica buffer's own level at each start, so its offset from C1 is the transistors' and not the hold bench's.

## Logic

The control logic is SystemVerilog under `rtl/`, with `pll_control` as its top. The sequencer, registers, band search and lock detector run on ref_clk. The modulator and the edge counters run on fb with asynchronous reset, and their counts reach ref_clk through two-flop synchronisers with a request and acknowledge, or in Gray code. The logic testbench (`benches/logic.tcl`) runs cocotb on Icarus around a behavioural tank, divider, detector, pump and filter, and the reset test (`benches/reset.tcl`) runs Icarus with the divider clock stopped.

| State | What happens | Leaves when |
|---|---|---|
| RESET | refbuf alone is on, everything else off, codes 0, modulator in reset | enable set |
| BIAS | en_bias high for 64 reference cycles | count done |
| SEARCH | en high, detector in reset, preset vmid, modulator in reset so the divider runs at INT; coarse 0 at medium 7 first, then a binary search on the coarse code at medium 7 and on the medium code, then the next medium code up if it is nearer; each step waits 256 cycles and counts fb over 1024 | codes chosen, or coarse 0 at medium 7 below the target (CAL_FAIL) |
| GAIN | counts of 16,384 cycles at vmid and at vlo (vmid at or above the target) or vhi, trim nearest the nominal gain-current product | trim set, or coarse 15 and medium 14 still above the target at vlo (CAL_FAIL) |
| CAL_FAIL | codes held at the extreme, cal_fail set | enable cleared |
| CLOSE | 256 cycles at the nearer tap with the divider and detector held, bookkeeping cleared, divider released on a reference edge and the detector just after it; re-armed if the count difference reaches 2 | 64 good cycles and the relock timer: LOCKED, or STANDBY if requested; 32 windows of 1024 cycles: SEARCH |
| LOCKED | lock high | count difference 2 or phase test failing 4 cycles running: SEARCH (counted); a write: SEARCH; standby request: STANDBY |
| STANDBY | modulator gated through the fb-domain synchroniser with the detector in reset and hold high, then en low and the divider held; en_bias stays high | standby released, or 10 ms passed (refresh relock with the outputs gated) |
| WAKE | en high for 16 cycles, divider released on the 16th edge with the accumulated fraction added to the modulator's first stage, detector released just after | CLOSE with boost for 300 cycles, or SEARCH after a write to INT, FRAC or BAND |

The lock test reads the detector's outputs. dn high at the rising reference edge means that the feedback edge came first, and up still high at the falling reference edge means that it is late by more than the reference's high time less the detector's reset path. At 50% duty that window is 4.1 to 4.5 ns, not 5.0 ns. It shrinks with ref_clk's duty cycle, so refbuf's duty must stay at 40% or more (project rows refbuf_duty and refbuf_small_duty) to keep the window at 3.5 ns or more. Boost runs for 300 reference cycles from the detector's release after a wake. Lock stays low until 64 good cycles have passed and the relock timer has run out. After a wake the timer runs for 450 reference cycles from the edge that sees the request, the relock model's worst case of 4.49 us rounded up, so lock rises about 4.55 us after the standby pin falls. After a search it runs for 500 cycles from the divider's release, because that close starts from a preset tap without boost. A refresh every 10 ms (REFRESH_CYCLES) keeps every wake inside the 10 ms standby case that the relock row judges.

The modulus register holds INT plus the modulator's last output through standby. From standby entry until the first fb edge after the release, the divider domain presents INT + 1 in its place, so the chain's first two periods after a wake run at INT + 1 and the third at INT plus the held output. The offset was chosen on the relock model's worst case over the three corners (relock-first-periods note), and it applies after a standby only, because a search and its close start with the modulator cleared. The testbench checks both moduli in every wake and prints the first paired time error without judging it (0.22 to 0.45 ns against a balance of 1.53 ns at INT 15 and FRAC 0x4CCD).

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | reference from refbuf |
| fb | in | 1 | divider output, clock of the divider domain |
| rst_n | in | 1 | asynchronous reset, active low |
| bus_address | in | 3 | register address |
| bus_write_data | in | 16 | write data |
| bus_write | in | 1 | write strobe, sampled on ref_clk |
| bus_read_data | out | 16 | read data, one cycle after the address |
| standby | in | 1 | standby pin, synchronised, ORed with CTRL standby |
| up, dn | in | 1 each | detector outputs for the phase test |
| en | out | 1 | oscillator core, pump and dividers |
| en_bias | out | 1 | bias and replica buffer, high from BIAS on and in standby |
| rst_pfd | out | 1 | detector held in reset, bleed off |
| rst_div | out | 1 | divider chain held |
| preset | out | 2 | 00 released, 01 vlo, 10 vmid, 11 vhi |
| hold, boost | out | 1 each | filter hold switch, pump and R1 boost |
| trim, tail | out | 3 each | pump trim, tail trim (follows CTRL only while en is low) |
| coarse_code, medium_code | out | 4 each | band codes |
| modulus | out | 5 | divider modulus, fb domain |
| out_en | out | 1 | clock buffers enabled, low while standby is requested |
| lock | out | 1 | lock |

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] standby, [2] restart search (reads 0), [3] band override, [4] trim override, [7:5] pump trim, [10:8] tail trim (reaches the core while en is low) | 0x0480 |
| 1 | FRAC | [15:0] fraction | 0xA000 |
| 2 | INT | [4:0] integer part | 15 |
| 3 | BAND | [3:0] coarse, [7:4] medium; reads the selected codes, a write sets the forced codes and restarts the search | 0 |
| 4 | STATUS | [0] lock, [1] searching, [2] cal_fail, [3] refused, [7:4] state, [15:8] loss-of-lock count | 0 |

The tail trim reaches the oscillator only while en is low. A value written while the core runs reads back at once but is held until the next standby, refresh or disable, because a tail code that changes with the core running starves the tail through its gate filter for microseconds and moves the oscillator by tens of MHz.

A write to INT or FRAC is taken, and restarts the search, only if every modulus stays within 12 to 31. That means INT 12 to 31 with FRAC 0, and INT 15 to 27 otherwise. The chain divides by 8 to 31, but the modulator's three accumulators are timed for fb's period at modulus 12 and 1.60 GHz (7.5 ns), which covers the specified ratios of 12 to 20 (`doc/notes/flow-modulator-setup.md`). A refused write keeps the old value, sets refused and leaves the loop running. The next accepted write clears refused.

## Logic implementation

`make flow`, or the flow bench, runs `pll_control` and its submodules through the kit's OpenROAD flow scripts (`$FLOW_HOME`, platform ihp-sg13g2) from synthesis with read_slang to the routed and filled layout. The design configuration, the constraints and the timing script are under `flow/`, and the flow works in `build/flow/`, which it empties first. The bench then times the routed design with OpenSTA once for each corner, with that corner's Liberty alone, the flow's extracted parasitics and a derate of 0.95 early and 1.05 late. It prints the worst of the two corners, each corner's slack, and the cell count and area (fill cells left out). A flow that stops, or a report that cannot be read, fails the bench.

The logic takes 8,035 cells and 105,522 um2 after routing, on a 503 by 503 um core at 40% utilisation. Two clocks are constrained. ref_clk runs at 100 MHz. fb is given 7.5 ns, the shortest modulus that the registers take (12) times the 0.625 ns period of the chain's 1.60 GHz input. The modulus outputs carry an output delay against fb of 7.5 ns less the chain's modulus-change window, so clock to output and the wire must fit in the window. The window is 2.91 ns, the chain bench's figure at slow in the clean-clone run (schematic). The flow follows the tool traps that `signoff help closing` lists for IHP: both corners repaired with a hold margin of 0.1 ns, clock clusters of 8 for Liberty's fanout limit, tracks on the cells' 0.48 by 0.42 um grid with a routing adjustment of 0.3, and fill without decap cells. Global routing takes 85% of Metal2's capacity and 60% of Metal3's away (adjustments of 0.85 and 0.6), so long routes run on Metal4 and Metal5 and Metal2 is left to the pins, and detailed routing reuses the pin access of global routing (`doc/notes/flow-run-time.md`).

Every crossing keeps a bound instead of a false path or a clock group, and its hold check is dropped.

| Crossing | Bound | Why |
|---|---|---|
| gate_active and count_active into their first ref_clk stage, gate_request and count_request into their first fb stage | one fb period, 5.0 ns | two-flop synchronisers of a request and acknowledge |
| step_gray into lock_detect | one fb period | Gray count, so its bits may not skew by a whole step |
| edge_count and step_phase into the sequencer | one reference period, 10 ns | held still while they are read |
| mash_clear, book_clear, wake_load, wake_armed, wake_phase, fraction and integer_part into the fb domain and the modulus outputs | one fb period | change while the divider is held or on the release edge, and are taken at the first fb edge, at least 8 input periods later |
| rst_n, standby, up and dn | 2 ns across the block | asynchronous inputs into synchronisers and asynchronous clears |

The register bus and lock have 4 ns of the reference period outside the block, and the controls into the analog blocks beside it have 2 ns, because they are levels over a short wire.

| Figure (flow bench, `signoff sim`) | Slow | Fast |
|---|---|---|
| Worst setup slack (ns) | 0.253 | 1.29 |
| Worst hold slack (ns) | 0.080 | 0.119 |

The modulator adds the fraction through its three 16-bit accumulators into y in one fb period, about 6.6 ns from the clock pin at the slow Liberty (1.08 V, 125 C). That missed the 5.0 ns of modulus 8 by 2.45 ns in three flow runs, so the registers now take only moduli of 12 to 31, which covers the specified ratios of 12 to 20 (`doc/notes/flow-modulator-setup.md`). The modulus outputs meet the chain's window with 0.37 ns to spare at slow.

## What you need

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command, installed on the machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog (`iverilog`, `vvp`) | the modulator's tests and its co-simulation |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and standard cells |
| Tcl 8.6, Python 3 with venv, make | bench scripts, the model, the build |
| KLayout's Python module, in the interpreter named by `$PYTHON_EXE` | the medium bank's layout script and its plot |
| OpenROAD flow scripts under `$FLOW_HOME`, with `openroad`, `yosys` (read_slang built in), `klayout` and `/usr/bin/time` | the logic's flow (`make flow`, flow bench) |

`make venv` builds the Python environment in `build/venv` from `requirements.txt` (NumPy, SciPy, Matplotlib, pytest and cocotb).

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the Python environment and the modulator, then runs the closed loop at typical on transistors: the ten-cycle run started in lock (`cycles`) and the settling run (`settle`), printing their figures. |
| `make check` | Runs the unit tests, then `signoff run` whole on each configuration in `signoff/`. This is what CI runs (`.ci/run`). |
| `make loop-full` | The whole transistor loop after a phase step (`loop` bench), which takes hours (see the cost table). |
| `make corewake` | Wakes the oscillator core from standby at every corner (`signoff sim signoff/pll.toml corewake`, which CI also runs). |
| `make crossings` | Runs each block's shortest bench at the five crossing corners and writes `doc/crossings.txt` (outside CI). |
| `make standby` | Wakes the loop from standby to relock at every corner on the front end's transistors with the control logic's RTL (`standby` bench, kept out of CI for its cost). |
| `make plots` | Redraws the plots in `doc/plots/`. |
| `make layout` | Draws the medium bank into `build/gds/medium_bank.gds` with KLayout's Python (`$PYTHON_EXE`). `make check` runs it first. |
| `make layout-plot` | Redraws `doc/plots/medium_bank_layout.png` from that GDS. |
| `make flow` | Runs the logic through the kit's OpenROAD flow in `build/flow/` and times it at slow and fast (flow bench). It runs on one core, and `FLOW_CORES=2` gives it two threads. |

Set `CORNER=slow` or `CORNER=fast` to run `make` or `make loop-full` at another corner.

`signoff` prints a bench's figures only when the bench ends, and the loop benches run for tens of minutes. `make`, `make check`, `make loop-full` and `make corewake` therefore show each bench's progress lines as they come (time, corner, bench, and each ngspice deck with its time steps and cost when it ends). The benches write them to `build/progress.log` when `MAE_PROGRESS` names that file.

## Benches

Benches are Tcl scripts under `benches/` that assemble ngspice decks from the corner header and netlist that signoff gives them, and measure the waveforms with `measure/` and `model/`. Each prints its figures as `name = value`. Run one of them while you work with `signoff sim signoff/pll.toml BENCH --corner typ`.

The cost of each bench comes from the ngspice progress lines of the clean-clone `.ci/run` with the CML buffers (`nproc` 8, an otherwise idle machine). It is given in minutes of one core for each corner (typical, slow, fast) or for all samples, summed over each bench's ngspice decks, and the time steps are summed over the same decks. That run took 40.3 minutes on 8 cores (1.9 for the unit tests, 35.7 for the spec stage with the flow, and 2.1 for the three planted faults) and 269.4 CPU minutes of user time, with 1.6 more of system time, over the 160 aimed at (ci-cost in `signoff/pending`). Against the clean-clone run before the CML buffers on the same machine (277.6 CPU minutes), the chain bench's loaded deck added about 4 minutes a corner, and the other benches took 5 to 15% less. On a 2-core machine the same work would take about half its CPU minutes of wall time, about 135 minutes, over CI's 120; this is an estimate from this run, and no 2-core run was made.

The operating point that the model, settle and cycles benches share simulates only the bands that a search decision rests on. It predicts the others from the bank units and the nearest simulated bands (`doc/notes/loop-search-cost.md`), and runs 5 or 6 tank transients a corner instead of 11. The cycles and settle benches run the searched band at the curve's three vtune values only, and the ten-cycle run stops 6 ns after its last judged reference edge. The start run's 46 ns in reset, needed to time the oscillator after its first divider period, and the ten-cycle run take about 7,300 and 19,900 steps at every corner. Both set ngspice's `xtrtol` back to 7, because the modulator's d_cosim had lowered trtol to 1 for the whole circuit and made them take 1.25 to 1.69 times the steps of their 6.4 ps limit (`doc/notes/cycles-fast-step-count.md`). The loop decks share one tie cell for each logic level among their static control inputs. The relock model steps its 1,152 cases together as arrays (`doc/notes/relock-sweep-cost.md`). The settling run could not be made cheaper, and its step limit is now 20 ps for accuracy (`doc/notes/settle-run-cost.md`). The tuning bench's transients keep their length, because their frequencies depend on the start by up to 0.24% (`doc/notes/tank-start-kick.md`).

| Bench | Decks | Time steps a corner | Minutes |
|---|---|---|---|
| tuning | .ac of every code on one coarse bank, the simulated medium bank and the schematic medium bank, 17 transients, start-up | 22,400 | 4.7, 4.8, 5.0 |
| divider | one transient a mismatch sample, 3.2 GHz then 3.05 GHz, and one at each corner without mismatch | 2,150 a sample | 7.4 for 33 runs |
| match | one 18 us transient a mismatch sample | 2,240 a sample | 4.5 for 30 samples |
| chain | three ratio pairs at 1.90 and 1.25 GHz, a register setup deck, and the loaded divide-by-two with the modulator at 3.20 GHz | 9,770, and 13,500 for the loaded deck | 7.7, 7.3, 7.9 |
| pump | currents, presets, hold, gain at a 2 ps step, buffer at trim 7, two lock runs, the boost edge run, and the balance deck in both boost states | 65,700 to 66,300, about 13,000 of them in the edge run | 6.9, 7.0, 7.0 |
| wake | asleep and awake runs of 204 ns | 8,190 to 8,330 | 0.8, 0.8, 0.8 |
| hold | two 20 us standby runs | 2,070 | 0.2, 0.2, 0.2 |
| bias | operating point and start-up | 25,100 | 0.2, 0.2, 0.1 |
| refbuf | full and small reference swings | 30,700 to 31,400 | 0.3, 0.3, 0.3 |
| filter | the filter's .ac impedance with its varactor load, and the margin at the nominal gain | | under 0.1 each |
| corewake | a wake from the standby operating point and a run that never slept, both 167 ns at a 20 ps step | 16,740 | 4.3, 3.7, 4.1 |
| crossings (`make crossings`) | tuning, pump, chain with the loaded deck at 3.125 and 3.20 GHz, divider without mismatch, wake, refbuf, hold, bias and bank at five crossing corners | | 108.6 for all 45 runs (outside CI) |
| standby (`make standby`) | operating point, gain in place, relock model's decks, analog top in standby, then a run of 7.2 us at a 50 ps step limit for each start | about 16,000, then 260,000 to 288,000 a run | about 12, then 48 to 58 a run with nine runs side by side on 8 cores (outside CI) |
| model | operating point, filter .ac, the oscillator's gain in place, pump balance, hold, boost edge and relock decks; at typical also the noise decks | 41,700 and 45,900 (65,400 at typical) | 12.0, 6.2, 7.7 for the decks; the relock model's 1,152 cases add about 0.5 a corner of Python |
| settle | operating point, then 4 us of the settling run at a 20 ps step limit | 209,000 to 215,000 | 23.1, 22.2, 23.1 |
| cycles | operating point, pump balance, then the whole loop for 46 ns and for 126 ns at trtol 7 | 32,100 to 36,400 | 21.9, 20.3, 23.5 |
| logic | cocotb on Icarus, 23 cases | | 1.8 (`signoff sim` on this machine), and again for its planted fault |
| reset | one Icarus run | | under 0.1 |
| flow | the kit's OpenROAD flow from synthesis to the filled layout, then OpenSTA at slow and fast | | 12.9 of wall time for the flow on one core, and 13.2 to 14.7 in `signoff sim` on the commit that keeps long routes off Metal2 (machine shared with other jobs) |
| loop (`make loop-full`) | as cycles, then the whole loop for 1.33 us after a 150 ps step, sized from the model | 249,127 for the loop deck | about 190 in its one run at typical (outside CI) |

The flow bench still misses the 10 minutes of one core aimed at, because the stock detailed router makes three passes over the whole die, each of about 2.4 CPU minutes for this logic (`doc/notes/flow-run-time.md`).

Single `signoff sim` runs of the cycles and settle benches on an otherwise idle 8-core machine, at the commit that reads the whole loop's time errors in one place, took 19.9 minutes for cycles at typical, 30.3 at fast and 16.3 for settle at typical, about two thirds of their clean-clone figures. At fast the whole-loop decks took 1.69 times the steps that their 6.4 ps limit asks for, against 1.25 times at typical, because the modulator's XSPICE device made ngspice lower trtol from 7 to 1. With `xtrtol=7` and the shared tie cells the cycles bench took 17.3, 15.0 and 18.8 minutes of user time at typical, slow and fast, three runs side by side (`doc/notes/cycles-fast-step-count.md`). Eight copies of one deck run side by side took up to 8% more CPU time each than one alone, so the spread between runs comes from the machine, not from the number of jobs.

The whole transistor loop holds about 1,000 PSP devices, the bias block's bipolars and the modulator's co-simulation, and costs 36 to 59 ms a time step at 6.4 ps a step (50 steps a cycle at 3.1 GHz). Its run after a phase step takes about 3 hours on one core and is kept out of CI. lock_count and lock_sign stand in for it at every corner.


## Planted faults

Each planted fault is a patch under `tests/faults/` that signoff applies to a copy of the project. The row or check named in `signoff/pll.toml` or `signoff/medium_bank.toml` must then fail, and a bench that crashes does not count as a catch. The layout fault rebuilds the GDS with `make layout` in the copy.

| Fault | Slip | Row that must fail | Figure on the patched copy |
|---|---|---|---|
| logic_wake_fraction | The phase accumulator stops during WAKE, so the fraction added back on release leaves out the wake cycles. | logic_bench | The I phase moves by half a cycle through the standbys of 1, 2 and 17 cycles, 3 failures (logic bench, `signoff sim` on a patched copy). |
| filter_r1_short | R1's kept segment is drawn at a tenth of its length, which halves R1. | filter_margin | 51.3 deg at typical, 54.9 at slow and 46.8 at fast, against 57.9, 54.4 and 60.0 deg without it, so the fast corner catches it (filter bench with R3 at 56 kohm, `signoff sim` on a patched copy). The fault was aimed at phase_margin on the model bench before, which read 47.2 deg at typical and 40.6 at fast with it; that bench takes 2 to 8 CPU minutes a corner against under a second for the filter bench, and a fault reruns its bench at every corner. |
| bias_kick_gate | The bandgap start-up pull-down has its gate on enb instead of kick, so the bias never starts from a supply ramp. | bias_start | start_ok 0 at typical, slow and fast. Every output stays near zero after the ramp, and with en low the supply draws 36.5 uA at typical, because the pull-down then fights the bias line's off switch (bias bench, `signoff sim` on a patched copy). |
| off_tap_on_line (signoff/medium_bank.toml) | A copy-and-paste slip in the layout script taps every unit's off line onto its own on bus line. | lvs | LVS reports unmatched nets off1 to off14, and DRC stays clean (`signoff run signoff/medium_bank.toml`, its faults check, 3 s). |

## Open items

`signoff/pending` lists every figure that is not met and every part of the specification that is not built yet. CI prints it at the end of each run. The design review and its coverage are in `doc/design_review.rst`, and each design failure met so far has a note under `doc/notes/`.
