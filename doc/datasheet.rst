hatchpump datasheet
===================

hatchpump is a 2:1 switched-capacitor step-down converter for the always-on domain of a low-power
radio on IHP SG13G2. Two interleaved symmetric power cells with 200 pF of flying MIM capacitance
charge a 2.6 nF MIM tank. The error amplifier compares VOUT with VREF, and its output VCTRL sets
the frequency of a 15-stage ring VCO and the bias of the amplifier and of the clock level
shifters, so the controller current follows the load. This is adaptively-biased pulse-frequency
modulation, after "A fully-integrated 2.0 V to 0.9 V switched-capacitor DC-DC converter with
adaptively-biased pulse-frequency modulation" (Section 2).

Every figure on this page is from ngspice runs of the transistor schematics with estimated
junction areas and wire loads, except the ring VCO and trim DAC, which are simulated from their
extracted layouts. None is from the model, which does not exist yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - PVIN
     - supply
     - power stage and drivers, 2.0 to 2.4 V
   * - AVIN
     - supply
     - controller (amplifier, VCO, shifters); tie to PVIN outside the block
   * - VOUT
     - output
     - 0.90 V, 5 uA to 1 mA; the amplifier senses it directly and draws no current from it
   * - GND
     - supply
     - ground and substrate
   * - VREF
     - input
     - 0.90 V reference
   * - VDDL
     - supply
     - 1.2 V logic rail for the level shifters and the controller logic
   * - TRIM4..TRIM0, HOLD, CAL, BOOST, SOFT, PRE
     - input, VDDL
     - controls from ``hatchpump_ctrl``, shifted to AVIN by ten ``bit_shifter`` copies
   * - SENSE
     - output, VDDL
     - high when VCTRL is above the trip point of the sense inverter

Operation
---------

In normal operation (HOLD, CAL and SOFT low) each power cell moves two packets of charge from PVIN
to VOUT per period, and the second cell runs 90 degrees behind the first. The loop sets the
switching frequency so that VIN/2 - VOUT equals the load current times the output resistance of
the stage. Raising BOOST (AWAKE) raises the amplifier bias ahead of a load step.

The start-up controller ``hatchpump_ctrl`` runs from VDDL on a 4 MHz clock and sequences the
converter after ``rst_n`` rises (which the system releases when VIN reaches 2.0 V):

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Length
   * - RESET
     - hold, cal, boost and soft high, trim = 10000
     - while rst_n is low
   * - WAIT
     - as RESET, while the bias settles
     - 20 cycles
   * - SEARCH
     - soft low, since SOFT also pulls VCTRL down (CAL holds the soft-start node high); for bit 4 down to 0, set the bit and raise pre for three cycles, then latch sense at the end of the step and keep the bit if sense is high
     - 6 cycles for bits 4 and 3, 7 for bits 2 to 0
   * - PARK
     - cal low, soft high again; boost and hold stay high until sense reads VCTRL low
     - 2 cycles or more
   * - RAMP
     - hold and soft low, the soft-start node rises past VREF with the loop closed
     - 24 cycles
   * - RUN
     - ready high; boost stays high for 20 more cycles, then equals ``awake`` through a path that needs no clock
     - until reset

A final code of 00000 or 11111 sets ``trim_fault``; the start-up goes on.

Ports of hatchpump_ctrl
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 4 MHz calibration clock, asynchronous active-low reset
   * - awake
     - input
     - raises BOOST in RUN, also with the clock stopped
   * - sense
     - input
     - sign of VCTRL from the sense shifter
   * - trim[4:0], hold, cal, boost, soft_start, pre
     - output
     - controls of the analog core (``soft_start`` drives the SOFT pin)
   * - ready, trim_fault
     - output
     - start-up done, trim code at either end

Blocks
------

Each block is one SPICE subcircuit in ``circuits/``; ``circuits/hatchpump.spice`` connects them.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - ``power_cell``
     - PVIN VOUT GND G1A G2A G3A G4A G1B G2B G3B G4B
     - two 50 pF halves in anti-phase; S2 and S3 in isolated p-wells, S4 with 3.1 times the conductance of S2
   * - ``phase_driver``
     - PVIN GND CLK HOLD_H G1A G2A G3A G4A G1B G2B G3B G4B
     - every gate swings 0 to PVIN, so the block has no VOUT pin; S4 closes 0.2 to 0.3 ns before S2
   * - ``error_amp``
     - AVIN GND VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM
     - C_c 50 pF in six MIM units; the adaptive device is 3 times MNC; a slew boost in proportion to the error beyond a band of about 40 mV while BOOST is high; a VCTRL floor near the 5 uA level in RUN; drawn, 109,920 um2 (``signoff/error_amp.toml``), but simulated from its schematic in the converter benches
   * - ``trim_dac``
     - AVIN GND IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H
     - a higher code moves VCTRL down, about 1 mV a step
   * - ``ring_vco``
     - AVIN GND VCTRL CAL_H CLK1R CLK2R
     - CAL_H cuts MNC's gate from VCTRL and grounds it, which stops the ring
   * - ``clock_shifter``
     - AVIN GND VCTRL CAL_H IN OUT
     - OUT is the inverse of IN; CAL_H cuts its bias mirror from VCTRL
   * - ``bit_shifter``
     - AVIN VDDL GND IN OUT_H
     - ten copies, no static current
   * - ``sense_shifter``
     - VDDL GND VCTRL HOLD_H PRE_H SENSE
     - PRE_H shorts the comparator's input to its output, which sets VCTRL to the trip point; the comparator runs from HOLD_H, so once HOLD has fallen it has no supply and SENSE reads low

Results
-------

The table gives the figures of the README's results table, one column a corner (tt: 2.2 V, 27 C;
ss: 2.0 V, -20 C; ff: 2.4 V, 85 C), from the `signoff sim` runs that the design notes name. The
ring VCO and trim DAC are simulated from their extracted layouts, and the other blocks from their
schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench
   * - Mean VOUT at 1 mA
     - 0.875 to 0.925 V
     - 0.900
     - 0.900
     - 0.900
     - converter
   * - Efficiency at 1 mA
     - 60% or more
     - 73.7%
     - 75.3%
     - 68.3%
     - converter
   * - Ripple at 1 mA
     - 30 mV or less
     - 12.9 mV
     - 3.7 mV
     - 22.0 mV
     - converter
   * - Drift of VOUT over the 1 mA window
     - 0.2 mV/us or less
     - 0.005
     - 0.024
     - 0.003
     - converter
   * - Switching frequency at 1 mA
     -
     - 6.22 MHz
     - 12.2 MHz
     - 4.55 MHz
     - converter
   * - Lowest bottom plate at 1 mA
     - -0.3 V or higher
     - -0.10 V
     - -0.07 V
     - -0.18 V
     - converter
   * - Controller (AVIN) current at 1 mA
     -
     - 6.2 uA
     - 11.3 uA
     - 5.6 uA
     - converter
   * - Amplifier phase margin, minimum bias
     - 60 deg or more
     - 113.8
     - 114.0
     - 111.6
     - amp_ac
   * - Amplifier phase margin, maximum bias
     - 60 deg or more
     - 119.5
     - 120.5
     - 118.4
     - amp_ac
   * - Operating-point error, minimum / maximum bias
     - 10 mV or less
     - 0.003 / 0.0001 mV
     - 0.009 / 0 mV
     - 0.002 / 0 mV
     - amp_ac
   * - VCTRL slew with the boost, 100 mV of error, up
     - 0.5 V/us or more
     - 1.09
     - 0.65
     - 1.57
     - amp_slew
   * - VCTRL slew with the boost, 100 mV of error, down
     - 0.1 V/us or more
     - 0.56
     - 0.33
     - 0.80
     - amp_slew
   * - Amplifier current after a 100 us ramp
     - 50 nA or more
     - 558 nA
     - 419 nA
     - 754 nA
     - bias_start
   * - Offset sigma at code 10000, 8 samples
     - 5 mV or less
     - 3.71 mV
     -
     -
     - amp_trim
   * - Controller current at 5 uA, AWAKE low
     - 1 uA or less
     - 0.78 uA
     - (0.55 uA)
     - (1.36 uA)
     - light_load
   * - Drift of VOUT over the 5 uA window
     - 0.2 mV/us or less
     - 0.023
     - 0.023
     - 0.037
     - light_load
   * - fsw over amplifier UGF at 20 uA
     - 10 or more
     - 61.6
     - 115.6
     - 41.0
     - ugf_20u
   * - Drift of VOUT over the 20 uA window
     - 0.2 mV/us or less
     - 0.107
     - 0.025
     - 0.022
     - ugf_20u
   * - Sense shifter current once HOLD has fallen
     - 50 nA or less
     - 0.058 nA
     - 0.0014 nA
     - 4.4 nA
     - sense
   * - Least swing of the shifted controls
     - 1.8 V or more
     - 2.22 V
     - 2.02 V
     - 2.43 V
     - controls
   * - Trim code against the best RUN code, 4 samples
     - 1 code or less
     - 2 to 3
     - 1 to 3
     - 2 to 3
     - trim_check
   * - Settling after VIN reaches 2.0 V, 100 uA
     - 25 us or less
     - run limit
     - run limit
     - run limit
     - startup
   * - Mean VOUT at 1 mA after calibration
     - 0.875 to 0.925 V
     - run limit
     - run limit
     - run limit
     - startup
   * - Load step: VOUT peak to peak over the last 2 us at 1 mA
     - 30 mV or less
     - 19.7 mV
     - 5.3 mV
     - 380 mV
     - load_step
   * - Load step: VOUT from 6 us after the step to 1 mA
     - 0.875 to 0.925 V
     - 0.889 to 0.909 V
     - 0.919 to 0.924 V
     - 0.721 to 1.101 V
     - load_step
   * - Load step: lowest VOUT after AWAKE falls
     - 0.875 V or more
     - 0.977 V
     - 0.974 V
     - 1.097 V
     - load_step
   * - Load step: mean VOUT over the last 1 us
     - 0.875 to 0.925 V
     - 1.090 V
     - 0.995 V
     - 1.101 V
     - load_step
   * - Load step: undershoot and overshoot (printed)
     -
     - 197 and 192 mV
     - 176 and 74 mV
     - 281 and 231 mV
     - load_step

"Run limit" marks runs that do not finish within the bench's time limit. Figures in parentheses
are printed but not judged at that corner. The dead times, from the ``stage`` block bench at the
crossing corners, lie between 0.81 and 1.43 ns (ss at 20 MHz and ff at 4 MHz, with both supplies
and both passive corners). The start-up still relaxes, and the load step limit-cycles at ff with
AWAKE high, since the loop has no proportional term while the slew boost fires. The reasons are
in ``signoff/pending``.

The start-up plot below is from the first circuit and is kept until a start-up run finishes.

.. image:: startup_ss.png
   :alt: VOUT during start-up at ss

VOUT through start-up at ss (mismatch sample 2 of the startup bench, schematic), made by
``python3 -m hatchpump.plot``. The dotted line marks AWAKE, 2 us before the step to 1 mA.

Open items
----------

The rows that are not met and the parts that are not built yet are listed, with their reasons,
in ``signoff/pending``, which CI prints on every run.
