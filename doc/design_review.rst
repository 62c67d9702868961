Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second
review of the plan added five cases. Each finding below was worked by hand from the plan's
figures, and its fix is built into the blocks named. The last column names the bench or run
that shows the fix, or says why none does yet. Rows of the limits file are named as rows;
open items are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - Loop margin at light and medium load: gm K dV / C_c is only 3.5 w_p at 5 uA, about 30 degrees
     - high
     - Type-II compensation in ``error_amp`` with a zero device on the adaptive bias, a small share of the bias in the input pair
     - Pending: the ``load_step`` bench and the model's phase margin against load are not built yet
   * - Start-up cannot settle at ff within 25 us with an integrator alone
     - high
     - The compensation zero, soft start as a closed-loop ramp on a second input device of ``error_amp``
     - The ``startup`` row at every corner, which still misses (listed); the model run is not built yet
   * - Controller charge of 8 pC a cycle gives 57% at ss
     - high
     - The VCO and clock shifters are budgeted at 1.5 pC a cycle
     - ``converter`` prints ``avin_ua`` at 1 mA; the ``vco`` block bench prints the charge per cycle
   * - Trim decisions read a stale sign from a railed VCTRL
     - high
     - During CAL VCTRL is cut from C_c, the VCO and shifter mirrors and the adaptive device; each step starts with a precharge to the sense trip point (PRE) and is latched at its end; 00000 or 11111 sets ``trim_fault``
     - ``startup`` prints ``trim_code`` for every mismatch sample; the comparison with a DC search of all 32 codes and the logic bench cases are not built yet
   * - S3 body at VOUT forward-biased by 0.9 V
     - high
     - S2 and S3 in isolated p-wells (``isolbox``), S2 body at VOUT, S3 body on its own bottom plate
     - The ``converter`` and ``stage`` benches at ss
   * - Bottom plate pulled below ground when S2 closes before S4
     - high
     - S4 has 3.1 times the conductance of S2 and closes 0.2 to 0.3 ns before it in every parallel phase
     - Own rows ``bottom_plate`` (``converter``) and ``bottom_plate_startup`` (``startup``), held at -0.3 V or higher
   * - VOUT headroom at ss with 3 ns of dead time
     - high
     - Dead time of 1.43 ns at ss and 0.83 ns at ff from the ``stage`` bench
     - ``converter`` at ss; the run with VREF raised by 10 mV and the model's fsw are not built yet
   * - AWAKE adds gm but no slew
     - high
     - BOOST arms a class-AB slew boost in ``error_amp``
     - Pending: ``load_step`` is not built yet
   * - HOLD released with CAL while VCTRL is high
     - medium
     - PARK state in ``hatchpump_ctrl`` releases HOLD only once SENSE reads VCTRL low
     - ``startup`` prints ``vout_max_v`` and ``pvin_peak_ma``; the logic bench's order check is not built yet
   * - Nine controls, eight shifters
     - medium
     - Ten ``bit_shifter`` copies (T0 to T4, HOLD, CAL, BOOST, SOFT and PRE)
     - Own row ``control_swing`` (``controls`` bench) at every corner
   * - Run time of the start-up benches
     - medium
     - The ring stops during calibration and each run ends once its figures are taken
     - The run time of one ss start-up run is in the design notes
   * - VOUT collapses after a load release if AWAKE is then lowered
     - high
     - Not built yet: ``error_amp`` needs a floor on VCTRL near its 5 uA level in RUN
     - Pending: ``load_step`` with AWAKE lowered during the overshoot
   * - With BOOST low the soft start cannot charge C_c within 25 us
     - high
     - BOOST stays high through PARK and RAMP and for 5 us of RUN, then follows AWAKE
     - The ``startup`` row at every corner, which still misses (listed); BOOST adds only twice the core current, so the slew boost is what this case needs
   * - AWAKE stops working if the calibration clock stops after start-up
     - high
     - In RUN, ``boost`` is ``boost_hold | (run & awake)``, a path that needs no clock
     - Pending: the logic bench with the clock stopped after ready is not built yet
   * - No signal carries the VCTRL precharge
     - high
     - PRE output of ``hatchpump_ctrl`` with its own ``bit_shifter``; it shorts the input of the sense inverter to its output, which sets VCTRL to the true trip point, in the first cycle of each search step
     - ``startup`` (the search runs with it) and ``control_swing``
   * - VOUT and efficiency at 1 mA never held with the extracted controller
     - high
     - Not built yet: a configuration of kind analog for the layout core that reruns ``converter`` and ``startup`` on the extracted netlist
     - Pending: the layout core is not drawn yet
