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
   * - 1. Loop margin at light and medium load: gm K dV / C_c is only 3.5 w_p at 5 uA, about 30 degrees
     - high
     - Type-II compensation in ``error_amp`` with a zero device on the adaptive bias, a small share of the bias in the input pair
     - The model's phase margin against load (own row ``model_loop_margin``, open: 36 degrees at tt and 23 at ff, at 5 uA with AWAKE high) and the ``load_step`` bench (settles at every corner with the extracted amplifier since R_b; its end-level row stays open)
   * - 2. Start-up cannot settle at ff within 25 us with an integrator alone
     - high
     - The compensation zero, soft start as a closed-loop ramp on a second input device of ``error_amp``
     - The ``startup`` row at every corner, which still misses (listed); the model's start-up was not made a row, since the model does not hold the boost's large-signal behaviour (``doc/model.rst``, "Results")
   * - 3. Controller charge of 8 pC a cycle gives 57% at ss
     - high
     - The VCO and clock shifters are budgeted at 1.5 pC a cycle
     - ``converter`` prints ``avin_ua`` at 1 mA; the ``vco`` block bench prints the charge per cycle
   * - 4. Trim decisions read a stale sign from a railed VCTRL
     - high
     - During CAL VCTRL is cut from C_c, the VCO and shifter mirrors and the adaptive device; each step starts with a precharge to the sense trip point (PRE) and is latched at its end; 00000 or 11111 sets ``trim_fault``
     - ``startup`` prints ``trim_code`` for every mismatch sample; the ``trim_search`` row compares the code with a DC search of all 32 codes (listed), and ``logic_bench`` runs the search with SENSE stuck at 0 and at 1
   * - 5. S3 body at VOUT forward-biased by 0.9 V
     - high
     - S2 and S3 in isolated p-wells (``isolbox``), S2 body at VOUT, S3 body on its own bottom plate
     - The ``converter`` and ``stage`` benches at ss
   * - 6. Bottom plate pulled below ground when S2 closes before S4
     - high
     - S4 has 3.1 times the conductance of S2 and closes 0.2 to 0.3 ns before it in every parallel phase
     - Own rows ``bottom_plate`` (``converter``) and ``bottom_plate_startup`` (``startup``), held at -0.3 V or higher
   * - 7. VOUT headroom at ss with 3 ns of dead time
     - high
     - Dead time of 1.43 ns at ss and 0.83 ns at ff from the ``stage`` bench
     - ``converter`` at ss, and the model's fsw at 1 mA against the transistors' (``doc/model.rst``); the run with VREF raised by 10 mV was not made
   * - 8. AWAKE adds gm but no slew
     - high
     - BOOST arms the slew boost in ``error_amp``, which drives C_c in proportion to the error beyond a band of about 40 mV
     - Own rows ``amp_slew_up`` and ``amp_slew_down``; ``load_step`` at every corner
   * - 9. HOLD released with CAL while VCTRL is high
     - medium
     - PARK state in ``hatchpump_ctrl`` releases HOLD only once SENSE reads VCTRL low, or at a park limit of 16 cycles after a search that ended at 00000 or 11111
     - ``startup`` prints ``vout_max_v`` and ``pvin_peak_ma``; ``logic_bench`` checks the order of CAL, SENSE and HOLD in every start-up
   * - 10. Nine controls, eight shifters
     - medium
     - Ten ``bit_shifter`` copies (T0 to T4, HOLD, CAL, BOOST, SOFT and PRE)
     - Own row ``control_swing`` (``controls`` bench) at every corner
   * - 11. Run time of the start-up benches
     - medium
     - The ring stops during calibration and each run ends once its figures are taken
     - The run time of one ss start-up run is in the design notes
   * - VOUT collapses after a load release if AWAKE is then lowered
     - high
     - A floor on VCTRL near its 5 uA level in RUN: a 12x copy of the ring's MNC compares its current with a core fraction and a follower lifts VCTRL; a faster copy releases the pull-down near the floor
     - Own row ``load_step_awake_low`` (``load_step`` with AWAKE lowered during the overshoot)
   * - With BOOST low the soft start cannot charge C_c within 25 us
     - high
     - BOOST stays high through PARK and RAMP and for 5 us of RUN, then follows AWAKE
     - The ``startup`` row at every corner, which still misses (listed); the slew boost is what this case needs, since BOOST scales the bias only three times
   * - AWAKE stops working if the calibration clock stops after start-up
     - high
     - In RUN, ``boost`` is ``boost_hold | (run & awake)``, a path that needs no clock
     - ``logic_bench``, with the clock stopped low and then high after READY; the planted fault ``boost_on_clock`` registers BOOST on the clock and fails it
   * - No signal carries the VCTRL precharge
     - high
     - PRE output of ``hatchpump_ctrl`` with its own ``bit_shifter``; it shorts the input of the sense inverter to its output, which sets VCTRL to the true trip point, in the first cycle of each search step
     - ``startup`` (the search runs with it) and ``control_swing``
   * - VOUT and efficiency at 1 mA never held with the extracted controller
     - high
     - The core (``error_amp``, ``trim_dac``, ``ring_vco``) is drawn, each cell with its own configuration, and ``signoff/hatchpump.toml`` simulates all three from their extracted netlists in every bench
     - ``converter`` at tt, ss and ff on the extracted core (``build/x1_conv_tt``, ``x5_converter_ss``, ``x5_converter_ff``) and ``load_step`` at every corner (design notes, "Boost without a proportional term"); ``startup`` is open

Review of the first circuit
---------------------------

The first circuit regulated at 1 mA at every corner, but its start-up relaxed and the step to
1 mA limit-cycled. Its netlists were read as at a design review, the amplifier was run alone in
short block decks, and the revised plan was read once more for faults at mode changes. The
findings and their fixes are below. The amplifier's fixes are built in ``circuits/error_amp.spice``,
which the converter benches run. Its large-signal path was built twice: a fixed boost first, then
a boost in proportion to the error beyond the band (design notes, "Fixed boost drove VCTRL past its
level").

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 12. R_z saturates near 0.6 of the tail, so large currents skip C_c and VCTRL jumps from 0.6 V to 2.2 V in 100 ns
     - high
     - R_z is a triode copy of a diode that carries half the tail (gm R_z near 0.5 in every mode); the folding sources are half the tail, below R_z's limit; bypass devices 2.5 times the boost outputs carry the boost current past R_z while the boost drives C_c, the pull-up's following a copy of the pull-up mirror so that it lets go last; the floor's sense node shorts R_z while the floor lifts VCTRL. The bypass reaches ground through R_b (see the next review)
     - Own rows ``amp_slew_up`` and ``amp_slew_down`` and the zero-node peak printed by ``amp_slew`` (292 to 512 mV with R_b, at a firing from rest; 45 to 48 mV before R_b); ``load_step`` and ``startup``
   * - 13. The slew detector compares VOUT with VREF alone and pulls VCTRL up with 47 uA as soon as HOLD falls
     - high
     - A soft-start twin (XDS) of the detector's VREF device, so the detector sees the lower of SS and VREF, as the input pair does
     - ``startup`` at every corner
   * - 14. BOOST scales the bias line 31 times and the tail 3 times, which moves the offset by up to ten times its trimmed value
     - high
     - BOOST opens two of the three master units of the bias line, so the tail, the folding sources, the zero device's bias and the trim units all scale by 3
     - Own row ``trim_search`` (``trim_check``: the calibration code against the best code at the RUN bias, 4 samples a corner)
   * - 15. Offset sigma of 8.6 mV against a trim range of +16.3/-15.2 mV
     - high
     - Mirror bottom devices of 16 um / 4 um (64 um2) carrying the tail, with folding sources of half the tail
     - Own row ``amp_offset`` (sigma over 8 samples at tt); the 100-seed run at tt is in the design notes
   * - 16. The band is narrower than one packet at ff and 2.4 V, so the boost fires on ripple
     - high
     - The detector's tail is four PMOS reference units and each sink three NMOS units, so a side fires at 0.75 of the tail, about 40 mV of error
     - ``load_step`` at every corner
   * - 17. RAMP starts from VCTRL = 0 V, where the amplifier alone moves C_c at about 1 mV/us
     - high
     - BOOST is high from reset through RAMP; each detector side's current beyond its sink feeds a firing diode that the boost mirrors, so the pull-up acts from the first RAMP cycle in proportion to the error; the soft-start node rounds into VREF through an NMOS steering pair, on a 0.66 pF capacitor that the gates on it cannot pull
     - ``startup`` (open: the start-up still relaxes, design notes "Start-up relaxes instead of ramping")
   * - 18. C_c is one MIM of 33,306 um2 against the 5,625 um2 of rule MIM.g, and its 0.4 pF bottom plate is missing
     - high, for the core
     - C_c is six cap_cmim units of 75 um square, with a 405 fF Metal5 estimate on the zero node
     - ``signoff/error_amp.toml``: the drawn amplifier is DRC clean and LVS matched, with its own phase-margin row on the extracted netlist, and the main configuration simulates it extracted
   * - 19. The sense shifter draws 0.62 uA at tt and up to 16 uA at ff in RUN
     - low
     - The sense comparator runs from HOLD_H, so it has no supply once HOLD has fallen, and its outputs are parked low
     - Own row ``sense_idle`` (``sense`` bench, every corner) and the planted fault ``sense_comparator_on_vddl``
   * - 20. Run time: 11.6 to 13.5 minutes for a 16 us converter run, 11 of 12 start-up runs at the 15-minute limit, 34 minutes of CI
     - medium
     - Time steps and CPU time are recorded for each bench and corner, and each change of step limit or deck length is judged by its figures and its time together
     - The run-time table in the design notes and CI's wall time
   * - 21. Two phase margins measured at the wrong operating point (VCTRL railed at 2.19 V at tt, 0.087 V at ss)
     - high
     - ``amp_ac`` holds VCTRL at its target through a DC-only path, finds the input that gives zero output current by a DC sweep and runs AC there
     - Own rows ``amp_op_min`` and ``amp_op_max`` (within 10 mV), every corner (0.009 mV at most)
   * - 22. Steady-state windows read a transient: VOUT 48 mV low and still creeping at 0.85 mV/us
     - high
     - ``converter``, ``light_load`` and the 20 uA run print the slope of VOUT over whole switching periods of their window
     - Own rows ``converter_drift``, ``light_load_drift`` and ``ugf_20u_drift`` (0.2 mV/us or less), every corner; those still missed are listed in ``signoff/pending``

Review of the boost's proportional path
---------------------------------------

With the amplifier drawn and extracted, the load step limit-cycled at tt and ff while the
schematic settled at tt. The extracted netlist was read for the nodes that the boost charges,
copies of the extracted run were made with parts of its wiring taken out, and variants of the
bypass were run through the load step (design notes, "Load step limit-cycles with the drawn
amplifier" and "Boost without a proportional term"). The findings change one requirement of the
architecture's large-signal drive of VCTRL: R_z is no longer held to a drop of about 50 mV while
the boost fires. The boost current now passes a defined resistance, R_b, and the drop across it
is the loop's proportional term during a firing.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - About 0.42 pF of wiring and the 0.5 pF gate of the bypass XRB4 on the firing diodes (under 1 uA) delay the boost, and the 20 uA to 1 mA step limit-cycles at 236 mV (tt) and 436 mV (ff)
     - high
     - XRB4 removed from DN; each channel's tracks and the buses ordered so that every net that moves during a firing lies between held nets (DN to DP coupling 32 fF to 6.4 fF, C_c top plate to DN 24 fF to 3.6 fF)
     - ``load_step`` at every corner
   * - While the boost fires with R_z bypassed, the boost and the tank are two integrators with no proportional term; the step settles only through the accidental drop across R_z before the bypass turns on, which at 0.79 to 0.96 V makes VCTRL jump as in the first review's R_z finding
     - high
     - The bypass devices reach ground through R_b, a 1.5 um / 1 um triode device of about 3 kohm with its gate on AVIN, and the pull-up bypass's gate copy is four times the pull-up diode, so VCTRL moves by about 0.2 V at the full pull-up and -0.08 V at the full pull-down at once
     - ``load_step`` (16.3, 8.1 and 23.5 mV peak to peak at 1 mA, tt, ss and ff; 23.1 mV at ff with reltol = 1e-4) and the zero-node peak printed by ``amp_slew``
   * - A firing from rest (VCTRL near 0 V) reaches 0.41 V on the zero node at tt for about 0.1 us before the bypass follows
     - medium
     - None yet; start-up fires the pull-up from VCTRL = 0 V
     - ``amp_slew`` prints it; ``startup`` (open) was not rerun with R_b

Review of the corners work and of the revised start-up plan
-----------------------------------------------------------

With the core drawn and extracted, every start-up run in CI reached its 15-minute limit. The
nominal tt start-up deck was run to its end without the limit, the CI logs were read, and the
benches were run at conditions inside the specification's ranges away from the sign-off
corners. The revised start-up plan was then read once more for faults at limits and mode
changes, and each fault was checked against the RTL and the netlists.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 23. HOLD falls 13.7 us after VIN reaches 2.0 V, and a bias-core copy charges the soft-start node in 3.3 to 9.9 us over the corners, so the sequence cannot meet 25 us at ss
     - high
     - The bench's calibration clock runs at 8 MHz with a 40-cycle wait, so HOLD falls 9.6 us after VIN reaches 2.0 V at every corner. SS charges from VREF through an rppd resistor (0.46 Mohm) into a 3 pF MIM, so the ramp's time follows R C alone (0.81 to 1.21 times nominal)
     - ``startup`` prints ``hold_fall_us`` and ``settle_us`` at every corner; the start-up budget table in the design notes (section "Soft start") gives each phase at tt, ss and ff from ``benches/soft_start.sp``
   * - 24. The ramp ends with a corner, VCTRL takes 4 us to come down 67 mV, and VOUT overshoots by 52 mV at tt
     - high
     - The exponential ramp slows gently into VREF. The amplifier still moves C_c too slowly inside its band at the end of the ramp at tt and ff, so the overshoot is not yet within 18 mV (design notes, "Pull-down fired at the end of the ramp")
     - Own row ``startup_overshoot`` (18 mV or less), listed while it misses
   * - 25. The first packets after HOLD pull the bottom plates to -0.51 V
     - high
     - Each phase driver holds S2's pull-up weak for about 3 us after HOLD_H falls (a 1.4 pF MIM charged by a long PMOS, reset while HOLD_H is high), so S2 closes slowly while VOUT is far below VIN/2
     - ``bottom_plate_startup`` at tt, ss and ff, and the short deck ``benches/plate_start.sp`` (crossing configuration)
   * - 26. A start-up run takes three times its 15-minute limit
     - high
     - The start-up run ends at its settling window, the 1 mA level comes from a converter run at the calibrated code, and the start-up deck takes reltol = 3e-4, KLU and xtrtol = 2 (design notes, "Start-up run time")
     - The per-phase points and CPU time that ``startup`` prints, and the run-time table in the design notes
   * - 27. The 1 mA level settles on a slow tail, and a start fitted at three corners leaves other conditions unsettled
     - medium
     - ``vout_1m`` is read from a 1 mA run that starts at its operating point, and its drift is held; ``converter`` searches its start VCTRL at its own condition with VOUT held at VREF, and was run at the eight crossings
     - Own row ``vout_1m_drift`` (0.2 mV/us or less, every sample) and the crossing table in the design notes (section "Crossing corners")
   * - 28. A release from 1 mA to 20 uA lifts VOUT towards VIN/2 once BOOST is low
     - medium
     - None yet
     - ``load_step_end`` (listed)
   * - 29. The trim search ends 1 to 4 codes below the best RUN code, every sample on the same side
     - medium
     - None yet
     - ``trim_search`` (listed)
   * - 30. The architecture asked for R_z to be bypassed while the boost fires
     - fault in the plan
     - The boost passes R_b, about 3 kohm, whose drop is the loop's proportional term; the architecture now asks for it
     - ``load_step`` and ``startup``
   * - 31. ``amp_slew``'s pass with BOOST low converged only through the transient fallback
     - low
     - Both passes of ``amp_slew`` start from a nodeset at the floor, give gmin stepping 2000 iterations a step (``itl1``) and print their operating points; ``bias_start`` starts its ramp from the unpowered circuit instead of searching a point at AVIN = 0 V
     - ``amp_slew`` and ``bias_start`` at tt, ss and ff (``build/c7_amp``) with no transient operating point in their logs
   * - 32. Nothing places VCTRL at the floor when HOLD falls, since SOFT pulls it to 0 V in PARK
     - high
     - PARK holds SS at 0 V with BOOST low, and the floor is on outside the search; C_c joins VCTRL in reset and wait, where the floor lifts both, so both start RAMP at or above the floor
     - ``startup`` prints ``vctrl_hold_v`` against the floor (0.370, 0.476 and 0.242 V from ``amp_ac``'s minimum bias)
   * - 33. A soft-start node left at VREF puts the target 20 to 28 mV below VREF
     - high
     - In RUN a long PMOS lifts SS past VREF + 0.25 V within about 1 us
     - ``vout_1m`` and the start-up budget table (SS 0.90 to 1.33 V above VREF at the end of the soft-start runs)
   * - 34. The named run-time levers leave a start-up run near 15 minutes
     - high
     - As for finding 26, and CI's length is recorded against the specification's 30 minutes
     - The run-time table in the design notes and the CI's length
   * - 35. The release requirement contradicted itself (120 mV above VREF needs 12.3 us back at the 20 uA rate)
     - medium
     - None yet; the requirement is now a peak of 70 mV above VREF and back in band within 10 us
     - ``load_step_end`` (listed)
   * - 36. A floor near the 5 uA level would lift VOUT at 5 uA and ff
     - medium
     - The floor runs the ring at 4.7 to 14 kHz, below every corner's 5 uA frequency
     - ``light_load`` at every corner (0.899, 0.898 and 0.901 V)
   * - 37. Start-up into 1 mA at ss, 2.0 V, 85 C latched at 0.80 V, VCTRL above the stage's current peak
     - high
     - A ceiling in ``ring_vco`` keeps the ring below the peak
     - ``top_release``; ``startup_load`` at that crossing
   * - 38. Start-up at ff, 3 us VIN ramp: BOOST falls with VOUT 30 mV high, and the 100 uA loop leaves it outside 2% past 25 us
     - high
     - None yet; three attempts failed
     - Crossing row ``startup_settled`` (listed)
