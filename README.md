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
are from the `signoff run signoff/hatchpump.toml` of a clean-clone `.ci/run` on 2026-12-22 at
commit 755de0a (SIGNOFF OPEN), except the sense-shifter and trim-code rows, which come from later
runs of the repaired sense path named in the design notes. No model exists yet. CI reruns every row and prints each figure,
and `signoff/pending` lists what is not met and why.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Mean VOUT at 1 mA | 0.875 to 0.925 V | 0.904 | 0.897 | 0.912 | converter |
| Efficiency at 1 mA | 60% or more | 74.0% | 75.7% | 69.1% | converter |
| Ripple at 1 mA | 30 mV or less | 11.4 mV | 4.2 mV | 20.7 mV | converter |
| Drift of VOUT over the 1 mA window | 0.2 mV/us or less | 0.26 | 0.20 | 0.79 | converter |
| Switching frequency at 1 mA | | 6.35 MHz | 11.6 MHz | 4.75 MHz | converter |
| Lowest bottom plate at 1 mA | -0.3 V or higher | -0.10 V | -0.07 V | -0.17 V | converter |
| Controller (AVIN) current at 1 mA | | 6.0 uA | 10.3 uA | 5.3 uA | converter |
| Amplifier phase margin, minimum bias | 60 deg or more | 117.7 | 117.1 | 118.5 | amp_ac |
| Amplifier phase margin, maximum bias | 60 deg or more | 133.4 | 131.6 | 134.5 | amp_ac |
| Operating-point error, minimum / maximum bias | 10 mV or less | 0.97 / 0.001 mV | 0.87 / 0.03 mV | 1.63 / 0.07 mV | amp_ac |
| Amplifier current after a 100 us ramp | 50 nA or more | 438 nA | 328 nA | 593 nA | bias_start |
| Controller current at 5 uA, AWAKE low | 1 uA or less | 0.59 uA | | | light_load |
| Sense shifter current once HOLD has fallen | 50 nA or less | 0.058 nA | 0.0014 nA | 4.4 nA | sense |
| Least swing of the shifted controls | 1.8 V or more | 2.22 V | 2.02 V | 2.42 V | controls |
| Offset sigma at code 10000, 8 samples | 5 mV or less | 9.5 mV | | | amp_trim |
| Trim code against the best RUN code | 1 code or less | 1 to 3 | 0 to 3 | 1 to 3 | trim_check |
| fsw over amplifier UGF at 20 uA | 10 or more | stopped | stopped | not measured | ugf_20u |
| Settling after VIN reaches 2.0 V, 100 uA | 25 us or less | run limit | run limit | run limit | startup |
| Mean VOUT at 1 mA after calibration | 0.875 to 0.925 V | run limit | run limit | run limit | startup |
| Load step: VOUT peak to peak over the last 2 us at 1 mA | 30 mV or less | 15.6 mV | run limit | run limit | load_step |
| Load step: VOUT from 6 us after the step to 1 mA | 0.875 to 0.925 V | 0.860 to 0.875 V | run limit | run limit | load_step |
| Load step: lowest VOUT after AWAKE falls | 0.875 V or more | 0.946 V | run limit | run limit | load_step |
| Load step: mean VOUT over the last 1 us | 0.875 to 0.925 V | 1.085 V | run limit | run limit | load_step |
| Load step: undershoot and overshoot (printed) | | 111 and 216 mV | run limit | run limit | load_step |

"Run limit" marks runs that did not finish within the bench's time limit, and "stopped" marks
runs that ngspice stopped with "timestep too small" in an isolbox diode of the power stage. The
controller current at 5 uA and the 20 uA row in the table are from the light-load benches as they
were then, started from initial conditions (uic), which gave a VCTRL excursion and left the stage
idle. Those benches now start from an operating point, and their runs since, not yet repeated in
CI, meet the controller current at tt (0.64 uA) and the 20 uA and both light-load drift rows at
every corner (see the light-load results in the design notes). Each figure is printed per corner
in CI's log. The start-up and load-step rows miss because the first amplifier cannot slew C_c.
The repaired amplifier meets its block rows but is held back from the converter (see
`signoff/pending` and the design notes). The model, the logic bench and the controller's flow are
not built yet.

## Quick start

The machine needs the sign-off tool `signoff`, ngspice with d_cosim, Icarus Verilog, Yosys,
KLayout's Python module and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is a tool that this
project needs and does not ship. Its last line is its verdict, and only `SIGNOFF PASS` is signed
off.

Run the whole converter on transistors at one corner. This first draws the layout core (a few
seconds), since the ring VCO and trim DAC are simulated from their extracted layouts, and the
converter run itself takes about 11 minutes of CPU:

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
