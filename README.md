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

The table is the results table of the datasheet (`doc/datasheet.rst`), written by `make
datasheet` from the last `signoff run` of `signoff/hatchpump.toml`, which the datasheet names.
Each row says whether its figure comes from the schematic (with the controller core extracted),
an extracted cell, the model, the controller's RTL or its routed layout. CI reruns every row, and
`signoff/pending` lists what is not met and why.

<!-- results table: written by make datasheet -->
<!-- end of results table -->

## Quick start

The machine needs the sign-off tool `signoff`, ngspice with d_cosim, Icarus Verilog, Yosys,
KLayout's Python module and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is a tool that this
project needs and does not ship. Its last line is its verdict, and only `SIGNOFF PASS` is signed
off.

Run the whole converter on transistors at one corner. This first draws the layout core (a few
seconds), since the error amplifier, ring VCO and trim DAC are simulated from their extracted
layouts, and the converter run itself takes 13 to 15 minutes of CPU:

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
| `make core` | draws the core, signs off `signoff/ring_vco.toml`, `signoff/trim_dac.toml` and `signoff/error_amp.toml` (DRC, LVS, extraction, each cell's own row at three corners), reruns the converter at `CORNER` and checks that it ran all three cells extracted |
| `make signoff` | `signoff run` on each configuration in `signoff/` (about 70 minutes on 8 cores) |
| `make flow` | runs `hatchpump_ctrl` through the kit's OpenROAD flow at the slow and fast corners into `build/flow` and prints its worst slacks and route violations (about a minute on two threads) |
| `make model` | fits the real-number model from block runs at tt, ss and ff into `build/model` and prints its parameters and figures (about 5 minutes of CPU a corner, see `doc/model.rst`) |
| `make sweep-eff` | runs `make model`, then writes the model's efficiency from 5 uA to 1 mA to `doc/efficiency_sweep.rst` and `doc/efficiency_sweep.png` (installs matplotlib where it is missing) |
| `make datasheet` | writes `doc/datasheet.rst` from `doc/datasheet.in.rst` and the README's results table from the last `signoff run` (running `make signoff` first where there is none), with the load-step plot of that run |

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
