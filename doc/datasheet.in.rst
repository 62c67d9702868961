hatchpump datasheet
===================

hatchpump is a 2:1 switched-capacitor step-down converter for the always-on domain of a low-power
radio on IHP SG13G2. Two interleaved symmetric power cells with 200 pF of flying MIM capacitance
charge a 2.6 nF MIM tank. The error amplifier compares VOUT with VREF, and its output VCTRL sets
the frequency of a 15-stage ring VCO and the bias of the amplifier and of the clock level
shifters, so the controller current follows the load. This is adaptively-biased pulse-frequency
modulation, after "A fully-integrated 2.0 V to 0.9 V switched-capacitor DC-DC converter with
adaptively-biased pulse-frequency modulation" (Section 2).

This page is written by ``make datasheet`` (``hatchpump/datasheet.py``) from
``doc/datasheet.in.rst`` and the last sign-off run, so edit the template, not this page. Each row
of the results table says where its figure comes from: the transistor schematics with estimated
junction areas and wire loads and the controller core (``error_amp``, ``trim_dac``,
``ring_vco``) from its extracted layout, an extracted cell alone, the real-number model, the
controller's RTL in Icarus, or its routed layout.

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

The start-up controller ``hatchpump_ctrl`` runs from VDDL on an 8 MHz clock and sequences the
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
     - as RESET, while the bias settles and the floor lifts VCTRL and C_c to its level
     - 40 cycles
   * - SEARCH
     - soft low, which cuts C_c from VCTRL (CAL holds the soft-start node high); for bit 4 down to 0, set the bit and raise pre for three cycles, then latch sense at the end of the step and keep the bit if sense is high
     - 6 cycles for bits 4 and 3, 7 for bits 2 to 0
   * - PARK
     - cal low, soft high again and boost low: the soft-start node is held at 0 V, VCTRL and C_c sit at the floor and the boost is disarmed; hold stays high until sense reads VCTRL low
     - 2 cycles or more
   * - RAMP
     - hold low, boost high, soft still high: the soft-start node charges from VREF through R_SS with the loop closed
     - 56 cycles
   * - RUN
     - ready high, soft low, which lifts the soft-start node past VREF; boost stays high for 32 more cycles, then equals ``awake`` through a path that needs no clock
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
     - 8 MHz calibration clock, asynchronous active-low reset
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
     - C_c 50 pF in six MIM units; the adaptive device is 3 times MNC; a slew boost in proportion to the error beyond a band of about 40 mV while BOOST is high; a VCTRL floor near the 5 uA level in RUN; drawn (``signoff/error_amp.toml``) and simulated extracted in every bench
   * - ``trim_dac``
     - AVIN GND IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H
     - a higher code moves VCTRL down, about 1 mV a step
   * - ``ring_vco``
     - AVIN GND VCTRL CAL_H CLK1R CLK2R
     - CAL_H cuts MNC's gate from VCTRL and grounds it, which stops the ring; a ceiling sinks VCTRL where the ring would pass the stage's current peak (extracted ring: 24.6 MHz at ss, 2.0 V and 85 C in ``vco_range``, run ``build/vr_final``, and 41.4 MHz at tt in its sign-off), so the ring, the shifters and the amplifier's bias stop there together; drawn (``signoff/ring_vco.toml``)
   * - ``clock_shifter``
     - AVIN GND VCTRL CAL_H IN OUT
     - OUT is the inverse of IN; CAL_H cuts its bias mirror from VCTRL
   * - ``bit_shifter``
     - AVIN VDDL GND IN OUT_H
     - ten copies, no static current
   * - ``sense_shifter``
     - VDDL GND VCTRL HOLD_H PRE_H SENSE
     - PRE_H shorts the comparator's input to its output, which sets VCTRL to the trip point; the comparator runs from HOLD_H, so once HOLD has fallen it has no supply and SENSE reads low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - PVIN and AVIN
     - 2.0 to 2.4 V
   * - VDDL
     - 1.08 to 1.32 V
   * - VREF
     - 0.90 V, through 10 kOhm in the benches
   * - Load at VOUT
     - 5 uA to 1 mA
   * - Temperature
     - -20 to 85 C

The corners are tt (2.2 V, 27 C), ss (2.0 V, -20 C, passives wcs) and ff (2.4 V, 85 C, passives
bcs).

Results
-------

The table below is from @RUN@. A row marked open is on the list of open items
(``signoff/pending``) with its reason, and a stretch row is printed but gates nothing. Figures in
parentheses name the mismatch statistic of the row, or how many of its runs gave a value, since a
run that stops or times out gives none.

The start-up at ff into 100 uA fails (crossing row ``startup_settled``, schematic with the core
extracted). With the start-up deck's tolerances and a 3 us VIN ramp, VOUT stands at 0.93 V when
BOOST falls and is still at 0.922 V, falling, 42 us after reset, so it stays within 2% of that level
only from 30.7 us after VIN reaches 2.0 V (run ``build/settled_base``). No VIN ramp is a pass at ff,
since the result moves with small changes to the run. With ngspice's default tolerances the 5 us
ramp also fails: VOUT settles from below, to 0.891 V and still rising, and stays within 2% of it
only from 29.6 us. With them the 2 us ramp peaks at 0.979 V and ends at 0.678 V, still falling (run
``build/trials/deftol_ff``). VOUT can thus settle to its level from above or from below. The table's
start-up rows (``startup``, ``startup_overshoot``) run a 5 us ramp alone and read their level 27 us
after reset, where the loop at 100 uA with BOOST low may still be moving, so the ff start-up figures
in the table are not a pass.

.. results table: written by make datasheet
.. end of results table

Curves
------

.. image:: efficiency_sweep.png
   :alt: efficiency against load

Efficiency against load at tt, ss and ff, from the model (``make sweep-eff``, runs in ``build/model``), with the
transistor points of the converter bench at 1 mA marked as such.

.. image:: load_step_tt.png
   :alt: VOUT and VCTRL through the load step at tt

VOUT and VCTRL through the load step at tt (schematic with the core extracted), made by
``python3 -m hatchpump.plot_step`` from the run the caption of the plot names.

.. image:: startup_tt.png
   :alt: VOUT during start-up at tt

VOUT through start-up at tt with nominal devices and 100 uA of load (schematic with the core
extracted, with the ring's ceiling, run ``build/su5_tt``), made by ``python3 -m hatchpump.plot``
from that run's record. The calibration runs until HOLD falls 9.35 us after VIN reaches 2.0 V; the
first packets then lift VOUT to about 0.74 V within a microsecond, the soft start carries it into
its 2% band 16.3 us after VIN reaches 2.0 V, past a peak of 0.921 V, and it ends the run at
0.897 V, still rising. The dotted line is the end of the run. The nominal start-up run at ss
stops in the calibration in CI. The crossing run at ss with a 2 us VIN ramp stays within 2% of
its last 5 us from 20.3 us after VIN reaches 2.0 V, but that level, 0.922 V, is still falling by
about 0.5 mV/us (``build/settled_base``, schematic with the core extracted).

.. image:: core_layout.png
   :alt: layout of the controller core

The controller core as drawn by ``layout/core.py``.

Area
----

@AREA@

Open items
----------

The rows that are not met and the parts that are not built yet are listed, with their reasons,
in ``signoff/pending``, which CI prints on every run.
