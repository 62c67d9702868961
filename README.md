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

RESULTS_TABLE

## Quick start

The machine needs the sign-off tool `signoff`, ngspice with d_cosim, Icarus Verilog and Yosys, and
the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is a tool that this project needs and does not ship.
Its last line is its verdict, and only `SIGNOFF PASS` is signed off.

Run the whole converter on transistors at one corner (this installs what it needs):

    make sim CORNER=tt VIN=2.2 ILOAD=1m

Run the tests:

    make test

Other targets:

| Target | What it does |
|---|---|
| `make cal CORNER=ss SEED=3` | VIN ramp, offset calibration and soft start in ngspice, with the logic in d_cosim |
| `make signoff` | `signoff run` on each configuration in `signoff/` |
| `make core`, `make model`, `make sweep-eff`, `make datasheet` | not built yet, they stop with an error (see `signoff/pending`) |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top level `hatchpump.spice` |
| `rtl/` | `hatchpump_ctrl.sv`, the start-up controller |
| `benches/` | ngspice benches |
| `hatchpump/` | Python measurements used by the benches |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | the datasheet, design notes and design review |
| `tests/` | tests of the Python measurements |
