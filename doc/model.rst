Real-number model
=================

``model/hatchpump_model.sv`` is a real-number SystemVerilog model of the converter for Icarus
(``iverilog -g2012``). The ``model`` bench (``python3 -m hatchpump.model``) measures its
parameters on the block netlists at each corner, runs it, and prints its figures. Every figure
on this page comes from the model, with its parameters taken from the block netlists that ``signoff/hatchpump.toml``
names, in the run folder named beside it. The figures recorded on this page come from runs with
the ring VCO and trim DAC extracted and the error amplifier from its schematic, before the
configuration simulated the amplifier extracted as well; CI reruns the bench on the extracted
core.

Equations
---------

The model steps the loop in fixed steps of ``step_ns`` (1 ns). The ring's phase advances at

    fsw = vco_scale * ln(1 + exp((VCTRL - vco_vth) / (2 vco_slope)))^2

which is exponential in VCTRL while MNC is in weak inversion (K = 1/vco_slope, 30 per volt at tt) and bends over as MNC leaves it. Each quarter of a period delivers one packet
``C (VIN/2 - VOUT) tanh(T_on/(2 tau))`` into the output, which is the tank and half the flying
capacitance. Four packets a period make the stage's R_out = 1/(4 C fsw tanh(T_on/(2 tau))),
with T_on = 1/(2 fsw) - t_dead, and a packet at light load lifts VOUT by close to
(C/2)(VIN - 2 VOUT)/(C_TANK + C/2).

The amplifier is a transconductance ``gm`` into C_c in series with R_z = ``rz_gm``/gm. Its gm
and its supply current rise in proportion to fsw above a floor, because the adaptive device is a
copy of MNC, and BOOST multiplies gm by ``boost_ratio``. With BOOST high, an error beyond
``band`` adds a slew current (``slew_gain`` per volt beyond the band, up to ``slew_up`` or
``slew_down``) and passes through R_b (``r_b``, 3 kohm) in place of R_z, the proportional term
of the circuit's boost. VCTRL has a floor at ``v_floor`` outside the search, and the ring's
ceiling holds VCTRL and C_c at or below ``v_ceiling``, which also bounds the operating-point search.

In calibration (``cal`` high) the amplifier's inputs are shorted, so its error is the offset
``offset`` less (code - 16) times ``trim_step``, the ring stops, and VCTRL is cut from C_c onto
``c_cal``. ``pre`` sets VCTRL to the sense trip point ``v_trip``, and once it falls VCTRL moves
with the sign of the residual offset, which ``sense`` reports while ``hold`` is high.
With ``cal`` and ``soft_start`` both high, as in reset and wait, VCTRL and C_c sit at the floor.
With ``cal`` low the soft-start node follows the circuit's encoding: ``soft_start`` high with
``boost`` low (PARK) holds it at 0 V, ``soft_start`` and ``boost`` high (RAMP) charge it towards
VREF with the time constant ``ss_tau``, and ``soft_start`` low (RUN) lifts it towards VIN at
``ss_lift``. The amplifier's target is the lower of that node and VREF.

Efficiency is taken at steady state. The model finds the fsw at which the stage carries the
load at VOUT = VREF, and then adds the input's half of the load current, the drive and
bottom-plate charge per cycle, the amplifier, the ring with its clock shifters and the bit
shifters from VIN, and the sense shifter from VDDL. The loop's phase margin comes from

    L(s) = gm (1 + s R_z C_c) / (s C_c + g_o) * (dI/dVCTRL) / (1/R_out + s C_out) * exp(-s T_d)

at that operating point, where T_d is half a packet interval (1/(8 fsw)) for the sampling of the
packets, and g_o is the amplifier's output conductance. The load step is a transient of the
model itself, started at its 20 uA steady state.

Fit
---

Each run folder holds the decks and logs of the block runs. All of them run with the kit's
models at the corner's supply and temperature, one thread each.

.. list-table::
   :header-rows: 1

   * - Runs
     - Blocks
     - Parameters
   * - ``stage_*``: five clock frequencies from 0.5 to 24 MHz, VOUT held at VREF
     - power_cell, phase_driver
     - ``c_fly``, ``tau`` (fitted to R_out), ``t_dead`` (gate crossings), ``q_drive``, ``q_bottom``
   * - ``vco_*``: seven VCTRL levels from 20 mV below the 5 uA level to 0.12 V above the 1 mA level
     - ring_vco, two clock_shifter, the phase drivers' input inverters
     - ``vco_scale``, ``vco_vth``, ``vco_slope``, ``q_vco``, ``i_vco_static``
   * - ``vco_ceiling``: VCTRL pulled up to AVIN through 10 kohm, measured after 1.5 us
     - ring_vco, two clock_shifter, the phase drivers' input inverters
     - ``v_ceiling`` (``f_ceiling`` is printed beside it)
   * - ``amp_floor``, ``amp_*``: four VCTRL levels, BOOST low and high, and one wide error sweep
     - error_amp, trim_dac
     - ``gm_floor``, ``gm_per_hz``, ``amp_floor``, ``amp_per_hz``, ``boost_ratio``, ``c_c``, ``rz_gm``, ``go_ratio``, ``v_linear``, ``band``, ``slew_*``, ``v_floor``
   * - ``shifters``
     - bit_shifter, sense_shifter
     - ``i_bits`` (ten copies), ``i_sense``, ``v_trip``

The stage's charge per cycle of one power cell with its driver is doubled for the two
interleaved pairs. ``q_bottom`` is the input charge per cycle beyond half the output charge, so
it holds the bottom plates and any shoot-through of the switches. The fit fails, and the bench
with it, when R_out misses its points by more than 5% rms, the frequency by more than 15% or
gm by more than 20%. The fitted values are printed as ``fit_NAME``.

Running
-------

``make model`` fits the model at tt, ss and ff into ``build/model`` and prints each corner's
parameters and figures. ``make sweep-eff`` then sweeps the model's efficiency from 5 uA to 1 mA
and writes ``doc/efficiency_sweep.rst`` and ``doc/efficiency_sweep.png``. To run one corner:

    signoff sim signoff/hatchpump.toml model --corner tt --samples 0 --out build/model_tt

One corner takes about 11 minutes of CPU, in block runs that go four at a time, each in an
ngspice of its own; the ring's walk down VCTRL, whose runs follow one another, sets the wall time
of about 4 minutes (``build/m_par4_tt``, tt, beside other runs on 8 cores).

To run the model by hand, pass the parameters that a run printed (``fit_c_fly`` as
``+c_fly=...``) and the supply:

    iverilog -g2012 -o build/model.vvp model/hatchpump_model.sv model/model_figures.sv
    vvp -n build/model.vvp +vin=2.2 +c_fly=1.98e-10

Results
-------

The figures below are from the model, fitted to the block runs of ``make model`` in
``build/model/spec/model/tt``, ``.../ss`` and ``.../ff`` (ring VCO and trim DAC extracted, the
other blocks schematic). The transistor figures beside them are from the ``converter`` and
``light_load`` benches on the schematic, as the datasheet gives them (efficiency at 1 mA from
CI's run of main at commit 1740cc4).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Efficiency at 1 mA, model
     - none (stretch)
     - 73.4%
     - 75.3%
     - 68.3%
   * - Efficiency at 1 mA, transistors
     - 60% or more
     - 73.7%
     - 75.3%
     - 68.3%
   * - Model against transistors at 1 mA
     - 3 points or less
     - 0.3
     - 0.0
     - 0.0
   * - Efficiency at 20 uA, model
     - 55% or more
     - 68.8%
     - 73.2%
     - 61.0%
   * - Efficiency at 5 uA, model
     - 50% or more (stretch)
     - 57.6%
     - 65.9%
     - 46.0%
   * - Undershoot, 20 uA to 1 mA, AWAKE 2 us early, model
     - 120 mV or less (stretch)
     - 121.8 mV
     - 124.5 mV
     - 123.3 mV
   * - Least loop phase margin, 5 uA to 1 mA, model
     - 50 degrees or more
     - 36.0
     - 55.4
     - 22.6
   * - fsw at 1 mA, model (transistors)
     -
     - 6.31 MHz (6.22)
     - 12.2 MHz (12.2)
     - 4.66 MHz (4.55)
   * - Controller current at 5 uA, model (transistors)
     -
     - 0.80 uA (0.64)
     - 0.51 uA (0.43)
     - 1.36 uA (1.18)

The least phase margin falls at 5 uA with AWAKE high at every corner, and the margin is 50
degrees or more from 20 uA up at every corner and AWAKE level (see the design notes, "Phase
margin at 5 uA with AWAKE high"). The model's controller current at 5 uA is about 0.15 uA above
the transistors', most of it the static current that the fit gives the ring and its shifters,
so its efficiency at light load errs low. The model's undershoot is well below the 197 mV (tt),
176 mV (ss) and 281 mV (ff) of the ``load_step`` bench on transistors, so the model does not yet
hold the large-signal behaviour of the boost, and its undershoot is not a prediction of the
transistors'.

A VCO run near the 5 uA level stops now and then with a step too small, so the bench reruns it
(see the design notes, "VCO runs stopped with a step too small"). In ``build/model`` the two
lowest of seven points needed a rerun at tt and ff and one at ss, and one point each at tt
(0.473 V for 0.468 V) and ff (0.2554 V for 0.2504 V) was taken 5 mV higher.

``make sweep-eff`` writes the model's efficiency from 5 uA to 1 mA below, from the same runs,
with the transistor points at 1 mA drawn as circles.

.. include:: efficiency_sweep.rst

.. image:: efficiency_sweep.png

Start-up against the transistors
--------------------------------

``model/model_startup.sv`` runs the model with ``hatchpump_ctrl`` from the release of
``rst_n`` on the 8 MHz bench clock at 100 uA and no offset, and prints the trim code, the time
HOLD falls, the settling time into the 2% band of the mean over the last 2 us of 27 us, and the
highest VOUT. You run it at one corner, after ``make model``, with::

    make model-startup CORNER=tt

The table compares the model, fitted in ``build/m1_model`` (commit 3fbf309), with the
start-up bench's nominal tt run on transistors (schematic with the core extracted,
``build/m1_startup``, whose run reached the bench's 15-minute limit after its start-up deck had
written its record, so the transistor figures below are read from that record).

======================================  ===========  ================================
Figure at tt, 100 uA                    Model        Transistors
======================================  ===========  ================================
Trim code                               15           13
HOLD after reset (us)                   9.30         9.35
Settling after reset (us)               14.2         17.8
Final mean VOUT (V)                     0.924        0.916
Highest VOUT (V)                        0.937        0.924
Overshoot of the final mean (mV)        13.3         8.3
======================================  ===========  ================================

The model settles 3.6 us sooner. It has no start-up drive of S2, whose weak first packets hold
VOUT near 0.7 V for about 2 us after HOLD falls on transistors. The model at ss and ff settles
in 15.2 and 15.3 us with overshoots of 6.3 and 16.3 mV, where the transistors' ff record gives
23.3 us and 37 mV, since on transistors the boost's pull-down fires at the end of the ramp and
VOUT recovers slowly.

Ports
-----

The logic ports connect to ``hatchpump_ctrl`` as the level-shifted nets do on the chip.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Function
   * - ``trim[4:0]``
     - input
     - logic
     - offset trim code; code 16 plus the offset over one trim step cancels the offset
   * - ``hold``
     - input
     - logic
     - every switch off while high; the sense comparator runs only while high
   * - ``cal``
     - input
     - logic
     - amplifier inputs shorted, VCTRL cut from C_c onto ``c_cal``, ring stopped, soft-start node high
   * - ``boost``
     - input
     - logic
     - amplifier bias times ``boost_ratio`` and the slew boost armed
   * - ``soft_start``
     - input
     - logic
     - soft-start node and VCTRL pulled low
   * - ``pre``
     - input
     - logic
     - VCTRL precharged to the sense trip point ``v_trip`` (in calibration)
   * - ``vin``
     - input
     - real
     - input supply in volts
   * - ``iload``
     - input
     - real
     - load current in amperes
   * - ``sense``
     - output
     - logic
     - high while ``hold`` is high and VCTRL is above ``v_trip``
   * - ``vout``
     - output
     - real
     - output voltage in volts
   * - ``vctrl``
     - output
     - real
     - amplifier output in volts

The switching frequency (``fsw``), the soft-start node (``soft_node``), the voltage on C_c
(``v_cc``) and the amplifier's output current (``amp_out``) can be read hierarchically. The
task ``settle(load, vin)`` starts the loop at its steady state for a load.
