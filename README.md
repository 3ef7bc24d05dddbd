# Mae-strobe

Mae-strobe is a fractional-N LC clock PLL for a DDR PHY in IHP SG13G2 at 1.2 V. An NMOS cross-coupled LC oscillator runs at 3.05 to 3.20 GHz, and a CML master-slave divide-by-two turns it into quadrature clocks at 1.525 to 1.60 GHz for the command clock, DQS strobes and DQ sampling of a 3.2 Gb/s interface. The oscillator is centred by tiered switched-capacitor banks (15 coarse and 14 medium thermometer units of cap_cmim, each switched by a three-transistor pi-switch from a decoder of kit cells), after the tiered banks of Bai, Lee, Zhang and Rohani, "A 28-nm CMOS 40-GHz High-Resolution Digitally Controlled Oscillator for Automotive Radar Applications", Section II. A third-order MASH sets the modulus of a range-extended chain of 2/3 cells every reference cycle, and a tristate detector and a current-steering pump with a bleed close the loop at 0.8 MHz through a third-order passive filter.

Every analog block is a hand-written ngspice subcircuit on the kit's devices under `circuits/`. The modulator is SystemVerilog under `rtl/`, co-simulated in ngspice through d_cosim and Icarus. The loop model is NumPy and SciPy under `model/`.

```
 ref_in --50R--> refbuf --> pfd --> pump --> filter --> vtune
                            ^                              |
                            |        +---------------------v-------+
                            |        | vco_core + varactor + banks | <-- coil pi model (models/coil_pi.spice)
                            |        +--------------+--------------+
                            |                  tank_p, tank_n
                            |                       v
                            |                     div2 --> I, Q --> outbuf x4 --> clk_i_p clk_i_n clk_q_p clk_q_n
                            |                    I |   Q --> div23_cml_load (equal load on Q)
                            +---- fb <-- div23_cml --> div23 x3 <-- modulus[4:0] <-- MASH-1-1-1 (rtl/)
```

## Results

RESULTS_TABLE

## What you need

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command, installed on the machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog (`iverilog`, `vvp`) | the modulator's tests and its co-simulation |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and standard cells |
| Tcl 8.6, Python 3 with venv, make | bench scripts, the model, the build |

`make venv` builds the Python environment in `build/venv` from `requirements.txt` (NumPy, SciPy, Matplotlib and pytest).

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the Python environment and the modulator, then runs the closed loop at typical on transistors: the ten-cycle run started in lock (`cycles`) and the settling run (`settle`), printing their figures. |
| `make check` | Runs the unit tests, then `signoff run` whole on each configuration in `signoff/`. This is what CI runs (`.ci/run`). |
| `make loop-full` | The whole transistor loop after a phase step (`loop` bench), which takes hours (see the cost table). |
| `make plots` | Redraws the plots in `doc/plots/`. |

Set `CORNER=slow` or `CORNER=fast` to run `make` or `make loop-full` at another corner.

## Benches

Benches are Tcl scripts under `benches/` that assemble ngspice decks from the corner header and netlist that signoff gives them, and measure the waveforms with `model/`. Each prints its figures as `name = value`. Run one of them while you work with `signoff sim signoff/pll.toml BENCH --corner typ`.

COST_TABLE

## Open items

`signoff/pending` lists every figure that is not met and every part of the specification that is not built yet. CI prints it at the end of each run. The design review and its coverage are in `doc/design_review.rst`, and each design failure met so far has a note under `doc/notes/`.
