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

The start-up at ff into 100 uA fails although the table's ff start-up figures are inside their
limits. The datasheet's results section gives the level it reaches.

<!-- results table: written by make datasheet -->

| Row | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|
| mean VOUT at 1 mA, typical corner (`function_tt`) | 0.875 to 0.925 V | 0.9 |  |  | met | schematic, core extracted |
| mean VOUT at 1 mA, nominal devices (`function`) | 0.875 to 0.925 V | 0.9 | 0.9004 | 0.9011 | met | schematic, core extracted |
| mean VOUT at 1 mA after calibration, with mismatch (`vout_1m`) | 0.875 to 0.925 V | 0.9024 to 0.9029 (3 of 5 runs) | 0.9025 (1 of 5 runs) | 0.9022 to 0.9037 (4 of 5 runs) | open | schematic, core extracted |
| efficiency at 1 mA (`efficiency_1m`) | 60 % or more | 73.75 | 75.19 | 68.55 | met | schematic, core extracted |
| output ripple at 1 mA, peak to peak (`ripple_1m`) | 30 mV or less | 13 | 3.671 | 22.06 | met | schematic, core extracted |
| VOUT within 2% of final, from VIN at 2.0 V, calibration included, 100 uA load (`startup`) | 25 us or less | 16.32 (1 of 5 runs) | no value | 17.44 (1 of 5 runs) | open | schematic, core extracted |
| amplifier phase margin at minimum bias (`pm_min_bias`) | 60 deg or more | 113.5 | 113.7 | 111.3 | met | schematic, core extracted |
| amplifier phase margin at maximum bias (`pm_max_bias`) | 60 deg or more | 119.3 | 120.3 | 118.2 | met | schematic, core extracted |
| switching frequency over amplifier unity-gain frequency at 20 uA (`ugf_20u`) | 10 or more | 61.77 | 115.5 | 41.12 | met | schematic, core extracted |
| controller current at 5 uA load, AWAKE low (`controller_5u`) | 1 uA or less | 0.6858 |  |  | met | schematic, core extracted |
| efficiency at 20 uA (model) (`efficiency_20u`) | 55 % or more | 69.3 | 73.6 | 61.65 | met | model |
| amplifier supply current after a slow VIN ramp, AWAKE low, minimum bias (`bias_start`) | 50 nA or more | 455.6 | 340.9 | 618.6 | met | schematic, core extracted |
| efficiency 1m tt (`efficiency_1m_tt`) | printed | 73.75 |  |  | printed (stretch) | schematic, core extracted |
| efficiency 1m ss (`efficiency_1m_ss`) | printed |  | 75.19 |  | printed (stretch) | schematic, core extracted |
| efficiency 1m ff (`efficiency_1m_ff`) | printed |  |  | 68.55 | printed (stretch) | schematic, core extracted |
| model efficiency 1m tt (`model_efficiency_1m_tt`) | printed | 73.4 |  |  | printed (stretch) | model |
| model efficiency 1m ss (`model_efficiency_1m_ss`) | printed |  | 75.24 |  | printed (stretch) | model |
| model efficiency 1m ff (`model_efficiency_1m_ff`) | printed |  |  | 68.33 | printed (stretch) | model |
| undershoot for a 20 uA to 1 mA step, AWAKE raised 2 us early (model) (`undershoot_step`) | 120 mV or less | 89.17 | 91.37 | 94 | printed (stretch) | model |
| efficiency at 5 uA (model) (`efficiency_5u`) | 50 % or more | 59.18 | 67.31 | 47.45 | printed (stretch) | model |
| failures in the self-checking logic bench (`logic_bench`) | 0 or less | 0 |  |  | met | RTL (Icarus) |
| logic outputs unknown after reset, Icarus (`logic_reset`) | 0 or less | 0 |  |  | met | RTL (Icarus) |
| worst setup slack at the slow and fast corners, 5% derate (`flow_setup`) | 0 ns or more | 73.88 |  |  | met | routed (OpenROAD) |
| worst hold slack at the slow and fast corners, 5% derate (`flow_hold`) | 0 ns or more | 0.0986 |  |  | met | routed (OpenROAD) |
| violations after detailed routing (`flow_route`) | 0 or less | 0 |  |  | met | routed (OpenROAD) |
| slope of VOUT over the 5 uA window, fitted to whole switching periods (`light_load_drift`) | 0.2 mV/us or less | 0.02433 | 0.02333 | 0.03663 | met | schematic, core extracted |
| VOUT peak to peak over the last 2 us at 1 mA after a step from 20 uA (`load_step_limit_cycle`) | 30 mV or less | 15.86 | 8.018 | 22.58 | met | schematic, core extracted |
| lowest VOUT from 6 us after the step to 1 mA until the release (`load_step_band_low`) | 0.875 V or more | 0.8851 | 0.8852 | 0.889 | met | schematic, core extracted |
| highest VOUT from 6 us after the step to 1 mA until the release (`load_step_band_high`) | 0.925 V or less | 0.9009 | 0.8933 | 0.9115 | met | schematic, core extracted |
| lowest VOUT after AWAKE falls during the release overshoot (`load_step_awake_low`) | 0.875 V or more | 0.9731 | 0.9534 | 0.9916 | met | schematic, core extracted |
| mean VOUT over the last 1 us of the load-step run, which must be back in its band for the row above to count (`load_step_end`) | 0.875 to 0.925 V | 1.089 | 0.994 | 1.183 | open | schematic, core extracted |
| mean VOUT at 1 mA from 4 to 6 us after VCTRL is released from the top of its range, AWAKE high, 2.0 V and 85 C (`top_release`) | 0.875 to 0.925 V | 0.9 | 0.8971 | 0.8993 | met | schematic, core extracted |
| slope of VOUT over the top_release window, fitted to whole switching periods (`top_release_drift`) | 0.2 mV/us or less | 0.04761 | 0.2631 | 0.1566 | open | schematic, core extracted |
| distance of the calibration code from the best code at the RUN bias (`trim_search`) | 1 codes or less | 2 to 3 | 2 to 3 | 3 to 4 | open | schematic, core extracted |
| lowest bottom-plate voltage at 1 mA (`bottom_plate`) | -0.3 V or more | -0.1008 | -0.06694 | -0.1778 | met | schematic, core extracted |
| lowest bottom-plate voltage through start-up and the 1 mA run at the calibrated code (`bottom_plate_startup`) | -0.3 V or more | -0.1874 (1 of 5 runs) | no value | -0.232 (1 of 5 runs) | open | schematic, core extracted |
| least swing of the ten VIN-domain control nets when each logic control toggles (`control_swing`) | 1.8 V or more | 2.215 | 2.013 | 2.415 | met | schematic, core extracted |
| sense shifter supply current from VDDL once HOLD has fallen, VCTRL anywhere from 0 V to VIN (leakage only; the first circuit drew 0.62 uA at tt) (`sense_idle`) | 50 nA or less | 0.05844 | 0.001351 | 4.398 | met | schematic, core extracted |
| bit shifter supply current from VIN with its input held low or high, once flipped (leakage only) (`bit_idle`) | 50 nA or less | 0.000331 | 6.9e-06 | 0.07553 | met | schematic, core extracted |
| upward VCTRL slew from 0.55 V to 0.95 V with the boost firing, 100 mV of error (`amp_slew_up`) | 0.5 V/us or more | 1.173 | 0.759 | 1.505 | met | schematic, core extracted |
| downward VCTRL slew from 0.95 V to 0.55 V with the boost firing, 100 mV of error (`amp_slew_down`) | 0.1 V/us or more | 0.5667 | 0.3351 | 0.8114 | met | schematic, core extracted |
| error of the amplifier's operating point at minimum bias against its target VCTRL (`amp_op_min`) | 10 mV or less | 0.0012 | 0.0013 | 0.0138 | met | schematic, core extracted |
| error of the amplifier's operating point at maximum bias against its target VCTRL (`amp_op_max`) | 10 mV or less | 0.0001 | 0.0002 | 0.0002 | met | schematic, core extracted |
| input-referred offset at trim code 10000 and the calibration bias, sigma over mismatch samples (`amp_offset`) | 5 mV or less | 2.535 (sigma of 8 samples) |  |  | met | schematic, core extracted |
| slope of VOUT over the 1 mA window, fitted to whole switching periods (`converter_drift`) | 0.2 mV/us or less | 0.005039 | 0.03041 | 0.05823 | met | schematic, core extracted |
| highest VOUT after the soft-start ramp above the final 100 uA level (`startup_overshoot`) | 18 mV or less | 23.74 (1 of 5 runs) | no value | 15.46 (1 of 5 runs) | open | schematic, core extracted |
| slope of VOUT over the vout_1m window at the calibrated code, fitted to whole switching periods (`vout_1m_drift`) | 0.2 mV/us or less | 0.06879 to 0.2157 (3 of 5 runs) | 0.1548 (1 of 5 runs) | 0.08118 to 0.3564 (4 of 5 runs) | open | schematic, core extracted |
| slope of VOUT over the 20 uA window, fitted to whole switching periods (`ugf_20u_drift`) | 0.2 mV/us or less | 0.1111 | 0.02665 | 0.02105 | met | schematic, core extracted |
| least loop phase margin from 5 uA to 1 mA, AWAKE low and high (model) (`model_loop_margin`) | 50 deg or more | 35.84 | 55.14 | 22.45 | open | model |
| model gap tt pp (`model_gap_tt_pp`) | 3 or less | 0.3456 |  |  | met | goal |
| model gap ss pp (`model_gap_ss_pp`) | 3 or less |  | 0.05045 |  | met | goal |
| model gap ff pp (`model_gap_ff_pp`) | 3 or less |  |  | 0.2124 | met | goal |

<!-- end of results table -->

## Quick start

The machine needs the sign-off tool `signoff`, ngspice with d_cosim, Icarus Verilog, Yosys,
KLayout's Python module and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is a tool that this
project needs and does not ship. Its last line is its verdict, and only `SIGNOFF PASS` is signed
off.

Run the whole converter on transistors at one corner. This first draws the layout core (a few
seconds), since the error amplifier, ring VCO and trim DAC are simulated from their extracted
layouts, and the converter run itself takes about 9 minutes of CPU at tt and 15 at ss (runs
`build/cs6_conv_tt` and `build/cs6_conv_ss`, schematic with the core extracted):

    make sim CORNER=tt VIN=2.2 ILOAD=1m

The bench first searches the VCTRL at which the stage carries the load with VOUT held at VREF,
then runs from there, so any VIN from 2.0 to 2.4 V and any temperature from -20 to 85 C (`TEMP=85`) settles from
its own start. Its window holds ten switching periods. Below a few hundred microamps that needs
more than 24 us of run, and the bench stops with an error that names the light-load benches.

Run the VIN ramp and the offset calibration with the logic in d_cosim, then the converter at 1 mA
at the code that the calibration latched. signoff draws a chosen mismatch seed only as two samples
beside the nominal run, so this makes three runs in parallel and reports the first sample's code
and 1 mA level. A mismatch sample's start-up ends where HOLD falls, and took about 16 minutes of
CPU with its 1 mA run at reltol 3e-4 (now 1e-3); the nominal run goes on through the soft start and its settling window,
about 31 minutes at tt (run `build/su5_tt`, schematic with the core extracted, beside up to six
other runs). Some runs at tt stop with "timestep too small" at VREF in the calibration, so the
command can print an error for a missing figure (design notes, "Calibration stopped at VREF", and
`signoff/pending`):

    make cal CORNER=ss SEED=3

Run the tests (this installs pytest where it is missing):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the ring VCO, trim DAC and error amplifier into `build/layout_gds` with the kit's PCells |
| `make core` | draws the core, signs off `signoff/ring_vco.toml`, `signoff/trim_dac.toml` and `signoff/error_amp.toml` (DRC, LVS, extraction, each cell's own row at three corners), reruns the converter at `CORNER` and checks that it ran all three cells extracted |
| `make signoff` | `signoff run` on each configuration in `signoff/` (about an hour on eight 2.45 GHz cores in CI on a clean clone of 8cf4126, and about twice as long on eight 2.0 GHz cores; see the design notes, "CI past its time on a slower machine") |
| `make flow` | runs `hatchpump_ctrl` through the kit's OpenROAD flow at the slow and fast corners into `build/flow` and prints its worst slacks and route violations (about a minute on two threads) |
| `make model` | fits the real-number model from block runs at tt, ss and ff into `build/model` and prints its parameters and figures (about 4 minutes a corner, in block runs four at a time, see `doc/model.rst`) |
| `make model-startup` | runs the model's start-up with the controller at `CORNER` from the parameters of the last `make model` and prints its trim code, HOLD time, settling time and highest VOUT (a second) |
| `make sweep-eff` | runs `make model`, then writes the model's efficiency from 5 uA to 1 mA to `doc/efficiency_sweep.rst` and `doc/efficiency_sweep.png` (installs matplotlib where it is missing) |
| `make datasheet` | writes `doc/datasheet.rst` from `doc/datasheet.in.rst` and the README's results table from the last `signoff run` (running `make signoff` first where there is none), with the load-step plot of that run |

To run one bench while you work on a block, name it:

    signoff sim signoff/hatchpump.toml load_step --corner tt --out build/load_step

The block benches `benches/stage.sp` (power cell and phase driver) and `benches/amp_slew.sp`
(VCTRL slew against error) run at the crossing corners of the specification's ranges through
`benches/crossings.toml`, outside CI:

    signoff sim benches/crossings.toml stage --corner ss_high_cold,ff_low_hot

The start-up into 1 mA (900 ohm) runs at `ss_low_hot`, slow devices on 2.0 V at 85 C, where the
stage's current peaks lowest. It takes about 100 minutes of CPU (run `build/sl_g10_08`,
schematic with the core extracted):

    signoff sim benches/crossings.toml startup_load --corner ss_low_hot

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
