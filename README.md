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

All figures are from the transistor schematics (no layout is drawn and no model exists yet), with
estimated junction areas and wire loads, from the `signoff run signoff/hatchpump.toml` of a
clean-clone `.ci/run` on 2026-12-21 (SIGNOFF OPEN), except the frequency and controller current
at 1 mA, which the same converter runs print beside the rows. CI reruns every row and prints each
figure; `signoff/pending` lists what is not met and why.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Mean VOUT at 1 mA | 0.875 to 0.925 V | 0.905 | 0.897 | 0.914 | converter |
| Efficiency at 1 mA | 60% or more | 73.9% | 75.7% | 69.2% | converter |
| Ripple at 1 mA | 30 mV or less | 12.2 mV | 4.1 mV | 21.9 mV | converter |
| Switching frequency at 1 mA | | 6.39 MHz | 11.7 MHz | 4.78 MHz | converter |
| Lowest bottom plate at 1 mA | -0.3 V or higher | -0.10 V | -0.07 V | -0.17 V | converter |
| Controller (AVIN) current at 1 mA | | 6.0 uA | 10.4 uA | 5.3 uA | converter |
| Amplifier phase margin, minimum bias | 60 deg or more | 117.7 | 117.1 | 118.5 | amp_ac |
| Amplifier phase margin, maximum bias | 60 deg or more | 133.4 | 131.6 | 134.5 | amp_ac |
| fsw over amplifier UGF at 20 uA | 10 or more | not measured | 115 | not measured | ugf_20u |
| Controller current at 5 uA, AWAKE low | 1 uA or less | 0.83 uA | | | light_load |
| Amplifier current after a 100 us ramp | 50 nA or more | 438 nA | 328 nA | 593 nA | bias_start |
| Settling after VIN reaches 2.0 V, 100 uA | 25 us or less | run limit | not settled by 27 us (sample 2) | run limit | startup |
| Mean VOUT at 1 mA after calibration | 0.875 to 0.925 V | run limit | 0.709 V (sample 2) | run limit | startup |

"Run limit" marks runs that did not finish within the 15-minute bench limit. The start-up rows
miss: the loop relaxes at 100 uA after the soft start instead of ramping, and after the step to
1 mA the amplifier cannot slew its compensation capacitor because the slew boost does not fire
yet. At 20 uA the bench window holds fewer than three switching periods at tt and ff.
The model, the logic bench, the controller's flow and the layout core are not built yet.

## Quick start

The machine needs the sign-off tool `signoff`, ngspice with d_cosim, Icarus Verilog, Yosys,
KLayout's Python module and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is a tool that this
project needs and does not ship. Its last line is its verdict, and only `SIGNOFF PASS` is signed
off.

Run the whole converter on transistors at one corner. This first draws the layout core (a few
seconds), since the ring VCO and trim DAC are simulated from their extracted layouts, and the
converter run itself takes about 15 minutes of CPU:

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
| `make layout` | draws the ring VCO and trim DAC into `build/layout_gds` with the kit's PCells |
| `make core` | draws the core, signs off `signoff/ring_vco.toml` and `signoff/trim_dac.toml` (DRC, LVS, extraction, each cell's own row at three corners) and reruns the converter at `CORNER` on the extracted cells, in about 20 minutes |
| `make signoff` | `signoff run` on each configuration in `signoff/` (about 70 minutes on 8 cores) |
| `make model`, `make sweep-eff`, `make datasheet` | not built yet, they stop with an error (see `signoff/pending`) |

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
| `benches/` | ngspice benches and the crossing-corner configuration |
| `layout/` | `core.py`, the drawing script of the layout core, and `core_png.py`, which draws its picture |
| `hatchpump/` | Python measurements used by the benches |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | the datasheet, design notes and design review |
| `tests/` | tests of the Python measurements, and planted faults under `tests/faults` |

The VCO bench `benches/vco.sp` has not completed a run yet.
