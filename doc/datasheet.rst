hatchpump datasheet
===================

hatchpump is a 2:1 switched-capacitor step-down converter for the always-on domain of a low-power
radio on IHP SG13G2. Two interleaved symmetric power cells with 200 pF of flying MIM capacitance
charge a 2.6 nF MIM tank. The error amplifier compares VOUT with VREF, and its output VCTRL sets
the frequency of a 15-stage ring VCO and the bias of the amplifier and of the clock level
shifters, so the controller current follows the load. This is adaptively-biased pulse-frequency
modulation, after "A fully-integrated 2.0 V to 0.9 V switched-capacitor DC-DC converter with
adaptively-biased pulse-frequency modulation" (Section 2).

Every figure on this page is from the transistor schematics with estimated junction areas and
wire loads, simulated in ngspice. None is from an extracted layout or from the model, which do
not exist yet.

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
     - as RESET
     - 4 cycles
   * - SEARCH
     - soft low, since SOFT also pulls VCTRL down (CAL holds the soft-start node high); for bit 4 down to 0, set the bit and raise pre for one cycle, then latch sense at the end of the step and keep the bit if sense is high
     - 4 cycles for bits 4 and 3, 6 for bits 2 to 0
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
     - C_c 50 pF; the adaptive device is 3 times MNC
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
     - PRE_H shorts the thick-oxide inverter's input to its output, which sets VCTRL to the trip point; once HOLD_H falls the inverter is cut off and SENSE reads low

Results
-------

The table gives the figures of the clean-clone CI run named in the README, one column a corner
(tt: 2.2 V, 27 C; ss: 2.0 V, -20 C; ff: 2.4 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Mean VOUT at 1 mA
     - 0.875 to 0.925 V
     - 0.905 V
     - 0.897 V
     - 0.914 V
   * - Efficiency at 1 mA
     - 60% or more
     - 73.9%
     - 75.7%
     - 69.2%
   * - Ripple at 1 mA
     - 30 mV or less
     - 12.2 mV
     - 4.1 mV
     - 21.9 mV
   * - Switching frequency at 1 mA
     -
     - 6.39 MHz
     - 11.7 MHz
     - 4.78 MHz
   * - Controller current at 5 uA, AWAKE low
     - 1 uA or less
     - 0.83 uA
     -
     -
   * - Amplifier phase margin, minimum and maximum bias
     - 60 degrees or more
     - 117.7 and 133.4
     - 117.1 and 131.6
     - 118.5 and 134.5
   * - Dead time between phases
     - 0.5 ns or more at ff, 1.5 ns or less at ss
     - 0.90 to 1.19 ns
     - 1.05 to 1.43 ns
     - 0.83 to 1.06 ns

The dead times are from the ``stage`` block bench (one cell, tt at 8 MHz, ss at 20 MHz, ff at
4 MHz). The controller current at 5 uA was taken while VCTRL was still falling slowly (0.370 V to
0.355 V over the window), so the settled figure is lower. The start-up rows are not met yet; the
reasons are in ``signoff/pending``.

.. image:: startup_ss.png
   :alt: VOUT during start-up at ss

VOUT through start-up at ss (mismatch sample 2 of the startup bench, schematic), made by
``python3 -m hatchpump.plot``. The dotted line marks AWAKE, 2 us before the step to 1 mA.

Open items
----------

The rows that are not met and the parts that are not built yet are listed, with their reasons,
in ``signoff/pending``, which CI prints on every run.
