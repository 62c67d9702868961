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

The table below is from the ``signoff run`` of ``signoff/hatchpump.toml`` in ``/tmp/ci4/build/signoff/hatchpump``, finished 2026-12-25 14:15 UTC with the verdict OPEN, in a checkout at commit 8cf4126. A row marked open is on the list of open items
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

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Status
     - Source
   * - mean VOUT at 1 mA, typical corner (``function_tt``)
     - 0.875 to 0.925 V
     - 0.9
     -
     -
     - met
     - schematic, core extracted
   * - mean VOUT at 1 mA, nominal devices (``function``)
     - 0.875 to 0.925 V
     - 0.9
     - 0.9004
     - 0.9011
     - met
     - schematic, core extracted
   * - mean VOUT at 1 mA after calibration, with mismatch (``vout_1m``)
     - 0.875 to 0.925 V
     - 0.9024 to 0.9029 (3 of 5 runs)
     - 0.9025 (1 of 5 runs)
     - 0.9022 to 0.9037 (4 of 5 runs)
     - open
     - schematic, core extracted
   * - efficiency at 1 mA (``efficiency_1m``)
     - 60 % or more
     - 73.75
     - 75.19
     - 68.55
     - met
     - schematic, core extracted
   * - output ripple at 1 mA, peak to peak (``ripple_1m``)
     - 30 mV or less
     - 13
     - 3.671
     - 22.06
     - met
     - schematic, core extracted
   * - VOUT within 2% of final, from VIN at 2.0 V, calibration included, 100 uA load (``startup``)
     - 25 us or less
     - 16.32 (1 of 5 runs)
     - no value
     - 17.44 (1 of 5 runs)
     - open
     - schematic, core extracted
   * - amplifier phase margin at minimum bias (``pm_min_bias``)
     - 60 deg or more
     - 113.5
     - 113.7
     - 111.3
     - met
     - schematic, core extracted
   * - amplifier phase margin at maximum bias (``pm_max_bias``)
     - 60 deg or more
     - 119.3
     - 120.3
     - 118.2
     - met
     - schematic, core extracted
   * - switching frequency over amplifier unity-gain frequency at 20 uA (``ugf_20u``)
     - 10 or more
     - 61.77
     - 115.5
     - 41.12
     - met
     - schematic, core extracted
   * - controller current at 5 uA load, AWAKE low (``controller_5u``)
     - 1 uA or less
     - 0.6858
     -
     -
     - met
     - schematic, core extracted
   * - efficiency at 20 uA (model) (``efficiency_20u``)
     - 55 % or more
     - 69.3
     - 73.6
     - 61.65
     - met
     - model
   * - amplifier supply current after a slow VIN ramp, AWAKE low, minimum bias (``bias_start``)
     - 50 nA or more
     - 455.6
     - 340.9
     - 618.6
     - met
     - schematic, core extracted
   * - efficiency 1m tt (``efficiency_1m_tt``)
     - printed
     - 73.75
     -
     -
     - printed (stretch)
     - schematic, core extracted
   * - efficiency 1m ss (``efficiency_1m_ss``)
     - printed
     -
     - 75.19
     -
     - printed (stretch)
     - schematic, core extracted
   * - efficiency 1m ff (``efficiency_1m_ff``)
     - printed
     -
     -
     - 68.55
     - printed (stretch)
     - schematic, core extracted
   * - model efficiency 1m tt (``model_efficiency_1m_tt``)
     - printed
     - 73.4
     -
     -
     - printed (stretch)
     - model
   * - model efficiency 1m ss (``model_efficiency_1m_ss``)
     - printed
     -
     - 75.24
     -
     - printed (stretch)
     - model
   * - model efficiency 1m ff (``model_efficiency_1m_ff``)
     - printed
     -
     -
     - 68.33
     - printed (stretch)
     - model
   * - undershoot for a 20 uA to 1 mA step, AWAKE raised 2 us early (model) (``undershoot_step``)
     - 120 mV or less
     - 89.17
     - 91.37
     - 94
     - printed (stretch)
     - model
   * - efficiency at 5 uA (model) (``efficiency_5u``)
     - 50 % or more
     - 59.18
     - 67.31
     - 47.45
     - printed (stretch)
     - model
   * - failures in the self-checking logic bench (``logic_bench``)
     - 0 or less
     - 0
     -
     -
     - met
     - RTL (Icarus)
   * - logic outputs unknown after reset, Icarus (``logic_reset``)
     - 0 or less
     - 0
     -
     -
     - met
     - RTL (Icarus)
   * - worst setup slack at the slow and fast corners, 5% derate (``flow_setup``)
     - 0 ns or more
     - 73.88
     -
     -
     - met
     - routed (OpenROAD)
   * - worst hold slack at the slow and fast corners, 5% derate (``flow_hold``)
     - 0 ns or more
     - 0.0986
     -
     -
     - met
     - routed (OpenROAD)
   * - violations after detailed routing (``flow_route``)
     - 0 or less
     - 0
     -
     -
     - met
     - routed (OpenROAD)
   * - slope of VOUT over the 5 uA window, fitted to whole switching periods (``light_load_drift``)
     - 0.2 mV/us or less
     - 0.02433
     - 0.02333
     - 0.03663
     - met
     - schematic, core extracted
   * - VOUT peak to peak over the last 2 us at 1 mA after a step from 20 uA (``load_step_limit_cycle``)
     - 30 mV or less
     - 15.86
     - 8.018
     - 22.58
     - met
     - schematic, core extracted
   * - lowest VOUT from 6 us after the step to 1 mA until the release (``load_step_band_low``)
     - 0.875 V or more
     - 0.8851
     - 0.8852
     - 0.889
     - met
     - schematic, core extracted
   * - highest VOUT from 6 us after the step to 1 mA until the release (``load_step_band_high``)
     - 0.925 V or less
     - 0.9009
     - 0.8933
     - 0.9115
     - met
     - schematic, core extracted
   * - lowest VOUT after AWAKE falls during the release overshoot (``load_step_awake_low``)
     - 0.875 V or more
     - 0.9731
     - 0.9534
     - 0.9916
     - met
     - schematic, core extracted
   * - mean VOUT over the last 1 us of the load-step run, which must be back in its band for the row above to count (``load_step_end``)
     - 0.875 to 0.925 V
     - 1.089
     - 0.994
     - 1.183
     - open
     - schematic, core extracted
   * - mean VOUT at 1 mA from 4 to 6 us after VCTRL is released from the top of its range, AWAKE high, 2.0 V and 85 C (``top_release``)
     - 0.875 to 0.925 V
     - 0.9
     - 0.8971
     - 0.8993
     - met
     - schematic, core extracted
   * - slope of VOUT over the top_release window, fitted to whole switching periods (``top_release_drift``)
     - 0.2 mV/us or less
     - 0.04761
     - 0.2631
     - 0.1566
     - open
     - schematic, core extracted
   * - distance of the calibration code from the best code at the RUN bias (``trim_search``)
     - 1 codes or less
     - 2 to 3
     - 2 to 3
     - 3 to 4
     - open
     - schematic, core extracted
   * - lowest bottom-plate voltage at 1 mA (``bottom_plate``)
     - -0.3 V or more
     - -0.1008
     - -0.06694
     - -0.1778
     - met
     - schematic, core extracted
   * - lowest bottom-plate voltage through start-up and the 1 mA run at the calibrated code (``bottom_plate_startup``)
     - -0.3 V or more
     - -0.1874 (1 of 5 runs)
     - no value
     - -0.232 (1 of 5 runs)
     - open
     - schematic, core extracted
   * - least swing of the ten VIN-domain control nets when each logic control toggles (``control_swing``)
     - 1.8 V or more
     - 2.215
     - 2.013
     - 2.415
     - met
     - schematic, core extracted
   * - sense shifter supply current from VDDL once HOLD has fallen, VCTRL anywhere from 0 V to VIN (leakage only; the first circuit drew 0.62 uA at tt) (``sense_idle``)
     - 50 nA or less
     - 0.05844
     - 0.001351
     - 4.398
     - met
     - schematic, core extracted
   * - bit shifter supply current from VIN with its input held low or high, once flipped (leakage only) (``bit_idle``)
     - 50 nA or less
     - 0.000331
     - 6.9e-06
     - 0.07553
     - met
     - schematic, core extracted
   * - upward VCTRL slew from 0.55 V to 0.95 V with the boost firing, 100 mV of error (``amp_slew_up``)
     - 0.5 V/us or more
     - 1.173
     - 0.759
     - 1.505
     - met
     - schematic, core extracted
   * - downward VCTRL slew from 0.95 V to 0.55 V with the boost firing, 100 mV of error (``amp_slew_down``)
     - 0.1 V/us or more
     - 0.5667
     - 0.3351
     - 0.8114
     - met
     - schematic, core extracted
   * - error of the amplifier's operating point at minimum bias against its target VCTRL (``amp_op_min``)
     - 10 mV or less
     - 0.0012
     - 0.0013
     - 0.0138
     - met
     - schematic, core extracted
   * - error of the amplifier's operating point at maximum bias against its target VCTRL (``amp_op_max``)
     - 10 mV or less
     - 0.0001
     - 0.0002
     - 0.0002
     - met
     - schematic, core extracted
   * - input-referred offset at trim code 10000 and the calibration bias, sigma over mismatch samples (``amp_offset``)
     - 5 mV or less
     - 2.535 (sigma of 8 samples)
     -
     -
     - met
     - schematic, core extracted
   * - slope of VOUT over the 1 mA window, fitted to whole switching periods (``converter_drift``)
     - 0.2 mV/us or less
     - 0.005039
     - 0.03041
     - 0.05823
     - met
     - schematic, core extracted
   * - highest VOUT after the soft-start ramp above the final 100 uA level (``startup_overshoot``)
     - 18 mV or less
     - 23.74 (1 of 5 runs)
     - no value
     - 15.46 (1 of 5 runs)
     - open
     - schematic, core extracted
   * - slope of VOUT over the vout_1m window at the calibrated code, fitted to whole switching periods (``vout_1m_drift``)
     - 0.2 mV/us or less
     - 0.06879 to 0.2157 (3 of 5 runs)
     - 0.1548 (1 of 5 runs)
     - 0.08118 to 0.3564 (4 of 5 runs)
     - open
     - schematic, core extracted
   * - slope of VOUT over the 20 uA window, fitted to whole switching periods (``ugf_20u_drift``)
     - 0.2 mV/us or less
     - 0.1111
     - 0.02665
     - 0.02105
     - met
     - schematic, core extracted
   * - least loop phase margin from 5 uA to 1 mA, AWAKE low and high (model) (``model_loop_margin``)
     - 50 deg or more
     - 35.84
     - 55.14
     - 22.45
     - open
     - model
   * - model gap tt pp (``model_gap_tt_pp``)
     - 3 or less
     - 0.3456
     -
     -
     - met
     - goal
   * - model gap ss pp (``model_gap_ss_pp``)
     - 3 or less
     -
     - 0.05045
     -
     - met
     - goal
   * - model gap ff pp (``model_gap_ff_pp``)
     - 3 or less
     -
     -
     - 0.2124
     - met
     - goal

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

.. list-table::
   :header-rows: 1

   * - Part
     - Area (mm2)
     - Source
   * - ``error_amp``
     - 0.1196
     - drawn, ``signoff/error_amp.toml`` (PASS)
   * - ``trim_dac``
     - 0.0050
     - drawn, ``signoff/trim_dac.toml`` (PASS)
   * - ``ring_vco``
     - 0.0056
     - drawn, ``signoff/ring_vco.toml`` (PASS)
   * - power stage, tank, drivers, shifters
     - 2.060
     - estimated from the schematics
   * - total
     - 2.191
     -

The MIM plates add up to 1.903 mm2, which is 10.9 times the kit's recommended total per chip (rule MIM.gR, 0.175 mm2). The estimate of a part that is not drawn is 1.1 times its MIM plates plus 3 times the area of its gates with 0.6 um of diffusion on each side.

Open items
----------

The rows that are not met and the parts that are not built yet are listed, with their reasons,
in ``signoff/pending``, which CI prints on every run.
