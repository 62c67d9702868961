# hatchpump

hatchpump is a fully integrated 2:1 switched-capacitor step-down converter on IHP SG13G2. It holds
0.90 V from a 2.0 to 2.4 V input, for loads from 5 uA to 1 mA, and powers the always-on domain of a
low-power radio. It regulates by adaptively-biased pulse-frequency modulation (ABPFM): the error
amplifier's output VCTRL sets the switching frequency and also the bias of the amplifier and of the
clock level shifters, so the controller's power falls with the load. The controller runs from VIN,
and at start-up a small logic block trims the amplifier's offset before a soft start closes the loop.
The technique follows "A fully-integrated 2.0 V to 0.9 V switched-capacitor DC-DC converter with
adaptively-biased pulse-frequency modulation" (Sections 2.1 and 2.2).

## Block diagram

```
 PVIN ---------------------------+                 AVIN (tied to PVIN outside, kept apart to measure the controller)
                                 |                   |
 +-------------------+  gates  +-+------------+      +--------------------------------------------------+
 | power_cell x2     |<--------| phase_driver |<-----| clock_shifter x2 <-- CLK1R, CLK2R -- ring_vco      |
 | two 50 pF halves  |         | x2           |      |                                         ^ VCTRL    |
 | each, 8 switches  |         +------^-------+      | error_amp + trim_dac ---- VCTRL --------+          |
 +---------+---------+                | HOLD_H       |   ^ VOUT, VREF       ^ T0_H..T4_H, CAL_H, BOOST_H, |
           |                          |              |   |                  | SOFT_H, PRE_H               |
 VOUT -----+---- tank 2.6 nF          |              | sense_shifter <- VCTRL   bit_shifter x10 <- logic  |
                                      +--------------+--------------------------------------------------+
                                                         SENSE (1.2 V) --> hatchpump_ctrl (VDDL, clk, rst_n, awake)
```

## Results

The figures come from the transistor schematics, with the ring VCO and trim DAC simulated from
their extracted layouts and every other block with estimated junction areas and wire loads. They
are from `signoff sim` runs of the bench named in each row on the netlists as committed, one run
folder a bench and corner (listed in the design notes, under `build/` of the checkout that made
them). The load-step rows come from runs on the netlist before the trim DAC's pull-downs and the
new sense comparator, at reltol 1e-4 (tt and ff) and at the committed 3e-4 (ss). The rows marked
(model) come from the real-number model, fitted to block runs at each corner. CI reruns every row
and prints each figure, and `signoff/pending` lists what is not met and why.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Mean VOUT at 1 mA | 0.875 to 0.925 V | 0.900 | 0.900 | 0.900 | converter |
| Efficiency at 1 mA | 60% or more | 73.7% | 75.3% | 68.3% | converter |
| Ripple at 1 mA | 30 mV or less | 12.9 mV | 3.7 mV | 22.0 mV | converter |
| Drift of VOUT over the 1 mA window | 0.2 mV/us or less | 0.005 | 0.024 | 0.003 | converter |
| Switching frequency at 1 mA | | 6.22 MHz | 12.2 MHz | 4.55 MHz | converter |
| Lowest bottom plate at 1 mA | -0.3 V or higher | -0.10 V | -0.07 V | -0.18 V | converter |
| Controller (AVIN) current at 1 mA | | 6.2 uA | 11.3 uA | 5.6 uA | converter |
| Amplifier phase margin, minimum bias | 60 deg or more | 113.8 | 114.0 | 111.6 | amp_ac |
| Amplifier phase margin, maximum bias | 60 deg or more | 119.5 | 120.5 | 118.4 | amp_ac |
| Operating-point error, minimum / maximum bias | 10 mV or less | 0.003 / 0.0001 mV | 0.009 / 0 mV | 0.002 / 0 mV | amp_ac |
| VCTRL slew with the boost, 100 mV of error, up | 0.5 V/us or more | 1.09 | 0.65 | 1.57 | amp_slew |
| VCTRL slew with the boost, 100 mV of error, down | 0.1 V/us or more | 0.56 | 0.33 | 0.80 | amp_slew |
| Amplifier current after a 100 us ramp | 50 nA or more | 558 nA | 419 nA | 754 nA | bias_start |
| Offset sigma at code 10000, 8 samples | 5 mV or less | 3.71 mV | | | amp_trim |
| Controller current at 5 uA, AWAKE low | 1 uA or less | 0.78 uA | (0.55 uA) | (1.36 uA) | light_load |
| Drift of VOUT over the 5 uA window | 0.2 mV/us or less | 0.023 | 0.023 | 0.037 | light_load |
| fsw over amplifier UGF at 20 uA | 10 or more | 61.6 | 115.6 | 41.0 | ugf_20u |
| Drift of VOUT over the 20 uA window | 0.2 mV/us or less | 0.107 | 0.025 | 0.022 | ugf_20u |
| Sense shifter current once HOLD has fallen | 50 nA or less | 0.058 nA | 0.0014 nA | 4.4 nA | sense |
| Least swing of the shifted controls | 1.8 V or more | 2.22 V | 2.02 V | 2.43 V | controls |
| Trim code against the best RUN code, 4 samples | 1 code or less | 2 to 3 | 1 to 3 | 2 to 3 | trim_check |
| Settling after VIN reaches 2.0 V, 100 uA | 25 us or less | run limit | run limit | run limit | startup |
| Mean VOUT at 1 mA after calibration | 0.875 to 0.925 V | run limit | run limit | run limit | startup |
| Load step: VOUT peak to peak over the last 2 us at 1 mA | 30 mV or less | 19.7 mV | 5.3 mV | 380 mV | load_step |
| Load step: VOUT from 6 us after the step to 1 mA | 0.875 to 0.925 V | 0.889 to 0.909 V | 0.919 to 0.924 V | 0.721 to 1.101 V | load_step |
| Load step: lowest VOUT after AWAKE falls | 0.875 V or more | 0.977 V | 0.974 V | 1.097 V | load_step |
| Load step: mean VOUT over the last 1 us | 0.875 to 0.925 V | 1.090 V | 0.995 V | 1.101 V | load_step |
| Load step: undershoot and overshoot (printed) | | 197 and 192 mV | 176 and 74 mV | 281 and 231 mV | load_step |
| Controller: worst setup slack, slow and fast Liberty, 5% derate | 0 ns or more | 148.89 ns | | | flow |
| Controller: worst hold slack, slow and fast Liberty, 5% derate | 0 ns or more | 0.096 ns | | | flow |
| Controller: violations after detailed routing | 0 | 0 | | | flow |
| Efficiency at 20 uA (model) | 55% or more | 68.8% | 73.2% | 61.0% | model |
| Efficiency at 1 mA (model), against the transistors | within 3 points | 73.4% (0.3) | 75.3% (0.0) | 68.3% (0.0) | model |
| Efficiency at 5 uA (model, stretch) | 50% or more | 57.6% | 65.9% | 46.0% | model |
| Undershoot, 20 uA to 1 mA (model, stretch) | 120 mV or less | 121.8 mV | 124.5 mV | 123.3 mV | model |
| Least loop phase margin, 5 uA to 1 mA (model) | 50 deg or more | 36.0 | 55.4 | 22.6 | model |

The model rows come from `make model` (run folders `build/model/spec/model/CORNER`, see
`doc/model.rst`). "Run limit" marks runs that do not finish within the bench's time limit. Figures in parentheses
are printed but not judged at that corner. The start-up still relaxes and the load step
limit-cycles at ff, since the loop has no proportional term while the slew boost fires (see the
design notes). The drawn error amplifier is signed off on its own configuration
(`signoff/error_amp.toml`, phase margin 118.2 to 120.4 degrees on the extracted netlist), but
the converter benches still run its schematic. The logic bench and the controller's flow are not
built yet.

## Quick start

The machine needs the sign-off tool `signoff`, ngspice with d_cosim, Icarus Verilog, Yosys,
KLayout's Python module and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is a tool that this
project needs and does not ship. Its last line is its verdict, and only `SIGNOFF PASS` is signed
off.

Run the whole converter on transistors at one corner. This first draws the layout core (a few
seconds), since the ring VCO and trim DAC are simulated from their extracted layouts, and the
converter run itself takes 13 to 15 minutes of CPU:

    make sim CORNER=tt VIN=2.2 ILOAD=1m

Run the VIN ramp, the offset calibration and the soft start with the logic in d_cosim. signoff
draws a chosen mismatch seed only as two samples beside the nominal run, so this makes three runs
in parallel and reports the first sample. Each run stops at the start-up bench's limit of 15
minutes, and the start-up still relaxes instead of settling, so today it prints an error for each
missing figure (see `signoff/pending`):

    make cal CORNER=ss SEED=3

Run the tests (this installs pytest where it is missing):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the ring VCO, trim DAC and error amplifier into `build/layout_gds` with the kit's PCells |
| `make core` | draws the core, signs off `signoff/ring_vco.toml`, `signoff/trim_dac.toml` and `signoff/error_amp.toml` (DRC, LVS, extraction, each cell's own row at three corners) and reruns the converter at `CORNER`; it then stops with an error, since the converter still runs the amplifier's schematic (`layout-core` in `signoff/pending`) |
| `make signoff` | `signoff run` on each configuration in `signoff/` (about 70 minutes on 8 cores) |
| `make flow` | runs `hatchpump_ctrl` through the kit's OpenROAD flow at the slow and fast corners into `build/flow` and prints its worst slacks and route violations (about a minute on two threads) |
| `make model` | fits the real-number model from block runs at tt, ss and ff into `build/model` and prints its parameters and figures (about 5 minutes of CPU a corner, see `doc/model.rst`) |
| `make sweep-eff` | runs `make model`, then writes the model's efficiency from 5 uA to 1 mA to `doc/efficiency_sweep.rst` and `doc/efficiency_sweep.png` (installs matplotlib where it is missing) |
| `make datasheet` | not built yet, it stops with an error (see `signoff/pending`) |

To run one bench while you work on a block, name it:

    signoff sim signoff/hatchpump.toml load_step --corner tt --out build/load_step

The block benches `benches/stage.sp` (power cell and phase driver) and `benches/amp_slew.sp`
(VCTRL slew against error) run at the crossing corners of the specification's ranges through
`benches/crossings.toml`, outside CI:

    signoff sim benches/crossings.toml stage --corner ss_high_cold,ff_low_hot

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top level `hatchpump.spice` |
| `rtl/` | `hatchpump_ctrl.sv`, the start-up controller |
| `flow/` | the controller's OpenROAD flow script, its settings and constraints |
| `model/` | the real-number model of the converter, and the Icarus tops that print its figures and sweep its efficiency |
| `benches/` | ngspice benches and the crossing-corner configuration |
| `layout/` | `core.py`, the drawing script of the layout core, and `core_png.py`, which draws its picture |
| `hatchpump/` | Python measurements used by the benches |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | the datasheet, design notes and design review |
| `tests/` | tests of the Python measurements, and planted faults under `tests/faults` |

The VCO bench `benches/vco.sp` has not completed a run yet.
