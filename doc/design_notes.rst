Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that was made.
Figures are from the schematic, run by the bench named in the entry.

Phase driver
------------

S2 released late at the slow corner
   The first driver of S2 pulled its gate down to VOUT instead of ground, so the gate charge would
   return to the output. At ss, -20 C the pull-down had only VIN - VOUT of gate drive and a body
   effect, and the stage bench measured S1 turning on 0.44 ns before S2 had turned off, which shorts
   PVIN to VOUT through the top plate. The S2 driver now pulls to ground, and the NAND that delays
   S2 behind S4 drives the output inverter directly, so S2 and S4 turn off together. The phase driver
   has no VOUT pin since.

Dead times read across two periods
   The stage bench first took the last crossing of each gate in the run, and at 20 MHz these fell in
   different periods, which gave a dead time of -0.22 ns. Each crossing is now taken after one named
   clock edge.

Dead time too long at ss
   Four feedback stages of L = 0.8 um gave 1.78 ns of dead time at ss against the limit of 1.5 ns.
   With L = 0.55 um the stage bench gives 1.43 ns at ss (20 MHz) and 0.83 ns at ff (4 MHz).

Error amplifier
---------------

Mirror cascodes too narrow
   With the bottom devices of the NMOS cascode mirror wider than their cascodes, the folding nodes
   sat at 27 mV, the DC gain was about 43 dB and the offset moved by 10 mV across the VCTRL range.
   The cascodes are now 25 times the bottom devices, the folding nodes sit near 60 mV and the
   systematic offset stays within 1.5 mV from VCTRL = 0.15 V to 1.1 V at every corner.

Zero resistor left weak inversion
   R_z copies the mirror's bottom devices, and gm R_z rose to 1.1 at VCTRL = 1.1 V because those
   devices were in strong inversion. At W/L = 4 they stay in weak inversion and gm R_z is 0.46 to
   0.71 over the range.

Bias core did not start on a slow ramp
   A start-up leaker of eight 100 um long PMOS in series was too slow, since its transit time grows
   with the square of the total length, and the core had not started at the end of the 100 us ramp
   at ss (39 nA). A stack of four feeding the core's diode directly starts it at every corner.

Trim bench failed to converge
   The trim bench first servoed VCTRL and ran an operating point after each reset, which failed at
   some codes. It now holds VCTRL with a source and sweeps VOUT in DC for the zero crossing of the
   output current.

Bias core slow to start
   With the leaker alone, the core took about 10 us to charge its 1 pF of gates after a supply
   step, and on a 5 us ramp it started only after the ramp had ended. The logic waits 1 us for the
   bias, so the leaker is now one short device, and a 54 fF capacitor from AVIN kicks a start-up
   NMOS that pulls the PMOS gates down until VBNC rises. The core now runs 130 ns after a 100 ns
   supply step and at about 1 V on a 5 us ramp (amplifier alone, tt).

Adaptive bias too small at the VCO's operating point
   The adaptive device was sized for VCTRL near 1.1 V at 1 mA, but the ring reaches 6 to 8 MHz at
   about 0.7 V (tt), where the amplifier drew only 0.75 uA and could not hold the loop: VOUT fell
   from 0.9 V to 0.47 V in 4 us while VCTRL barely moved. MN9 is now 3 times MNC (6 um / 4 um),
   which gives 2.9 uA at VCTRL = 0.7 V and leaves 0.44 uA at the low end, and C_c is 50 pF.

Slew boost idles or fights itself
   The detector's narrow sink devices conduct about 1.5 times what their size ratio says, so at the
   present sizes the boost never fires (about 3 uA into C_c at 50 mV of error), and with lighter
   sinks the pull-up and pull-down fought and the phase margin at ff fell to -65 degrees. The idle
   sizes are kept and the boost is open; the fix is to build the sinks and the tail from repeated
   units of their reference devices.

Clock shifter
-------------

No output at the top of the VCTRL range
   The shifter's sink, three times MNC, overpowered the input PMOS above about 1.4 V of VCTRL, so
   the clock stopped. A loop that ever drove VCTRL that high would then lose its clock and latch.
   A long series NMOS with its gate on AVIN now limits the sink near 50 uA, and the shifter
   toggles at 187 MHz with VCTRL = 1.8 V (VCO and shifters alone, tt).

Converter benches
-----------------

No DC operating point
   ngspice found no operating point for the whole converter, since VOUT has no DC path while the
   stage switches and the ring has no stable point, and its transient fallback ignores .ic and
   left the bias core off. The converter benches now start with the supplies ramped in 100 ns from
   initial conditions on VOUT, VCTRL, C_c, the soft-start node and the flying capacitors, and
   release HOLD after 1 us.

Time steps collapse in long runs
   With the default tolerances, runs of the whole converter stopped with "timestep too small"
   after 2 to 11 us, each time at a different node (an isolbox diode, VREF, a switch), and
   looser tolerances only moved the failure. Three changes hold the runs to their end: the slew
   boost's tail and output sources, which floated between off devices while BOOST was low, are now
   parked by small switches; the converter bench limits the time step to 0.5 ns with vntol = 1e-5
   and abstol = 1e-11; and the light-load bench, which runs 100 us, integrates by trapezoids with a
   2 ns step, where gear still stalled after 7 us.

Amplifier operating point not found at mid bias
   The open-loop bench found no operating point with the output servoed to 0.47 V or 0.8 V at tt,
   since the adaptive bias loop gives the solver several candidate states. A .nodeset at the target
   VCTRL lets it converge at every corner.

Steady-state windows still moving
   A mean taken over a window proves nothing while VOUT is still on its way, so ``converter``,
   ``light_load`` and the 20 uA run of ``ugf_20u`` print ``vout_drift_mv_per_us``, the slope of VOUT
   over their window, and own rows hold it at 0.2 mV/us or less. The window is cut at the first and
   last rising edge of CLK1 inside it, each whole period is reduced to its mean, and the means are
   fitted by a straight line (``hatchpump/drift.py``). On the 1 mA run at tt a plain fit of the
   samples gives 0.30 to 0.35 mV/us as the window's ends move by a fraction of a period, while the
   period means give 0.323 mV/us.
   A window with one whole period is fitted on its own samples, and a window with none is fitted
   over its whole length, since VOUT is then falling at the load's rate. The 20 uA window is now
   50 us long (three periods at 80 kHz from the first edge), and the 5 uA window 100 us (two whole
   periods down to 30 kHz).

Open-loop point of the 20 uA run on a folded transfer
   The 20 uA run reused the servo of the open-loop bench, whose operating point at VCTRL = 0.47 V
   (tt) was reached only by gmin stepping or by the transient fallback, and was never printed. A
   DC sweep of the input shows why: with AWAKE low the amplifier's transfer folds, and VCTRL jumps
   from 1.22 V to 0.42 V between +0.120 mV and +0.145 mV of input, so no input gives 0.47 V on a
   stable branch. The run now holds VCTRL at its 20 uA level with a source, finds the input that
   nulls the source's current by two DC sweeps, prints that current (``op_current_na``), and takes
   the open-loop gain as the ratio of the source's current with the input driven to its current
   with VCTRL driven. At tt this gives a unity-gain frequency of 1.61 kHz against 1.60 kHz from the
   servo.

VCTRL runs away at light load (open)
   In the 5 uA and 20 uA runs VCTRL starts to climb about 2 us after HOLD falls and goes from
   0.41 V to 0.80 V in about 4.5 us while VOUT is 10 to 20 mV above VREF, then falls back to
   0.39 V within 0.25 us (5 uA at tt, ``build/bench_diag_ring``). The ring runs
   ten fast cycles on the way, which lift VOUT to 1.09 V (tt) or 1.17 V (ff), and the stage then
   stays idle for 50 to 60 us while the load discharges the tank. This is most likely the folded
   transfer of the entry above acting in the loop. Until the amplifier is mended, the 5 uA window at tt and
   the 20 uA windows at tt and ff read a recovery and not a steady state, so their drift rows miss
   (1.50 mV/us at 5 uA and 0.89 mV/us at 20 uA, tt), the 20 uA run at ff holds too few periods to
   give fsw, and the controller current of ``light_load`` at tt (0.555 uA) is taken with the stage
   idle. At ss the 20 uA window is steady (drift below 0.001 mV/us, VOUT 0.882 V) and the 5 uA
   window is not (0.46 mV/us).

Load-step bench
   ``load_step`` runs the whole converter from 20 uA near its operating point, releases HOLD at
   1 us, raises AWAKE at 2 us, steps the load to 1 mA at 4 us, returns it to 20 uA at 12 us and
   lowers AWAKE 0.3 us later, during the release overshoot, then runs 6 us more. It prints the undershoot and
   overshoot against the mean level before each step, the peak-to-peak VOUT over the last 2 us at
   1 mA (``settled_pp_mv``, where a limit cycle shows), the lowest and highest VOUT from 6 us after
   the step until the release (``band_min_v``, ``band_max_v``, and ``band_excess_mv`` beyond the
   band of the specification), the lowest VOUT after AWAKE falls (``awake_low_min_v``) and the mean
   VOUT over the last 1 us (``vout_end_v``). The last one has a row of its own, because the lowest
   VOUT after AWAKE falls means nothing while VOUT is still coming down from the overshoot at the
   end of the run.

Load step misses its band (open)
   In the first load-step run at tt (``build/bench_load_step_tt3``, an earlier 25.3 us deck with
   AWAKE at 5 us, the step at 7 us and the release at 17 us) VOUT sat at 0.906 V at 20 uA and
   rose to 0.991 V in the 2 us after AWAKE rose, since BOOST lifts VCTRL. The step then took VOUT
   down by 192 mV to 0.800 V, and from 6 us after the step it stayed between 0.862 and 0.881 V
   (13 mV below the band), with 15.9 mV peak to peak over the last 2 us at 1 mA, so no limit
   cycle. After the release VOUT climbed for 7.4 us, 213 mV above its 1 mA level to 1.088 V, and
   was still high when the run ended, so its lowest VOUT after AWAKE fell (0.950 V, at the moment
   AWAKE fell) shows no dip. Both follow from the slew boost that does not fire. The deck was then
   shortened to 18.3 us, because the 25.3 us run at ss stopped at the 30-minute bench limit, but
   the 18.3 us runs at ss and ff stopped there too, so the bench has no figure at ss or ff yet
   and needs a shorter or lighter run before it can stand in CI. The 18.3 us run at tt
   (``build/bench_load_step_tt4``, 26.2 minutes) gives an undershoot of 107 mV to 0.803 V,
   VOUT between 0.854 and 0.871 V from 6 us after the step (21 mV below the band), 16.8 mV peak
   to peak at 1 mA, an overshoot of 219 mV to 1.084 V, and 1.082 V at the end of the run, so its
   ``load_step_end`` row misses and the 0.943 V after AWAKE falls does not count.

Trim check bench
   ``trim_check`` (``hatchpump/trim_check.py``) runs the amplifier, the trim DAC, the sense shifter
   and nine bit shifters with ``hatchpump_ctrl`` in d_cosim, as the start-up bench wires them, for
   the calibration search. It then hands the logic nets from the controller to static drivers by
   swapping resistor values and searches every code in one nested DC sweep at the RUN bias (CAL
   and BOOST low, VCTRL held at its 1 mA level), for the code whose input offset is smallest. The
   difference from the calibration code is ``trim_error_codes``. The same sweep with BOOST high
   and VCTRL at 0.15 V, where the adaptive device is off, gives ``boost_best_code``. The whole run
   is one ngspice process, so the mismatch draw is the same for both parts. Each analysis after
   the transient starts the Icarus instance again, and a search of 64 single sweeps ended in an
   Icarus error, so the codes are decoded from one swept source. With VCTRL held near the sense
   inverter's trip point the input bridge of SENSE toggled between analog and event solutions and
   aborted the sweep, so DC ties it low.

Calibration search ends at one code (open)
   All four mismatch samples at tt end their search at code 28 (11100), while the best codes at
   the RUN bias are 24, 14, 18 and 27 and those with BOOST high are 26, 15, 19 and 31, so
   ``trim_error_codes`` is 4, 14, 10 and 1. At ss three samples end at 15 (01111) and one at 31
   with trim_fault set, against best codes of 24, 14, 18 and 26, so the errors are 9, 17, 3 and
   11. At tt the record of the search shows the same five decisions in every sample: after the
   first three precharges VCTRL rises by 0.13 to 0.35 V and after the last two it falls, whatever
   the offset, so the decisions follow the released node's own movement and not the input offset.
   At ff the samples end at 24, 24, 24 and 28 against best codes of 23, 14, 18 and 27, so the
   errors are 1, 10, 6 and 1. A last sweep takes the sign of the output current in the
   calibration state itself (CAL and BOOST high, VCTRL held at the precharge level) at every
   code, and a search with every decision right on those signs (``ideal_search_code``) reaches
   23, 13, 17 and 28 at ff, within one code of the best RUN codes. The bias shift is therefore
   small at ff, and the error lies in the transient decisions. That sweep aborted at code 17 at
   ss, since ngspice fell back to a transient operating point at every code there, and printed
   no figure. The tt runs were made before the sweep was added. The difference between the
   BOOST and RUN codes (1 to 4 codes) is the bias dependence of the offset. Both belong to the
   amplifier and the sense path.

Run time of the converter benches
   The table gives each run's simulated length, step limit, accepted and rejected time points
   and the CPU time of its transient, as ngspice's ``rusage`` prints them. The runs shared the
   machine's eight cores with up to eleven other simulations, so the CPU times are what such a
   load gives and not a clean machine's. A trim check sample takes about 2 minutes, most of it in
   the DC sweeps.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corner
        - Simulated
        - Step limit
        - Accepted
        - Rejected
        - CPU
        - Run folder
      * - ``converter``
        - tt
        - 16 us
        - 0.5 ns
        - 92,175
        - 30,850
        - 14.7 min
        - ``build/bench_converter_tt4``
      * - ``converter``
        - ss
        - 16 us
        - 0.5 ns
        - 104,943
        - 36,707
        - 17.4 min
        - ``build/bench_converter_ss``
      * - ``converter``
        - ff
        - 16 us
        - 0.5 ns
        - 80,236
        - 26,037
        - 13.4 min
        - ``build/bench_converter_ff``
      * - ``light_load``
        - tt
        - 160 us
        - 2 ns
        - 85,636
        - 2,735
        - 7.6 min
        - ``build/bench_light_load_tt3``
      * - ``light_load``
        - ss
        - 160 us
        - 2 ns
        - 87,446
        - 3,573
        - 8.6 min
        - ``build/bench_light_load_ss``
      * - ``light_load``
        - ff
        - 160 us
        - 2 ns
        - n/a
        - n/a
        - stopped with "timestep too small" at node VREF at 1.1 us
        - ``build/bench_light_load_ff``
      * - ``ugf_20u``
        - tt
        - 80 us
        - 1 ns
        - 87,475
        - 3,696
        - 7.0 min
        - ``build/bench_ugf_20u_tt3``
      * - ``ugf_20u``
        - ss
        - 80 us
        - 1 ns
        - 90,190
        - 4,926
        - 7.9 min
        - ``build/bench_ugf_20u_ss``
      * - ``ugf_20u``
        - ff
        - 80 us
        - 1 ns
        - 86,410
        - 3,505
        - 8.4 min
        - ``build/bench_ugf_20u_ff``
      * - ``load_step`` (25.3 us deck)
        - tt
        - 25.3 us
        - 0.5 ns
        - 181,629
        - 63,531
        - 28.4 min
        - ``build/bench_load_step_tt3``
      * - ``load_step`` (25.3 us deck)
        - ss
        - 25.3 us
        - 0.5 ns
        - n/a
        - n/a
        - stopped at the 30-minute bench limit
        - ``build/bench_load_step_ss``
      * - ``load_step``
        - tt
        - 18.3 us
        - 0.5 ns
        - 145,961
        - 52,603
        - 26.2 min
        - ``build/bench_load_step_tt4``
      * - ``load_step``
        - ss
        - 18.3 us
        - 0.5 ns
        - n/a
        - n/a
        - stopped at the 30-minute bench limit
        - ``build/bench_load_step_ss2``
      * - ``load_step``
        - ff
        - 18.3 us
        - 0.5 ns
        - n/a
        - n/a
        - stopped at the 30-minute bench limit
        - ``build/bench_load_step_ff``

   In the 1 mA runs 24 to 35% of the accepted steps sit at the 0.5 ns step limit between
   switching edges, and the rest cluster at the edges: 157 to 185 steps for each edge of CLK1,
   counting those of the CLK2 edges in between (``hatchpump/steps.py`` on the run's own time
   points). A quarter of all attempted steps are rejected. In the 20 uA runs at ss and ff 88 and
   92% of the steps sit at the 1 ns limit, so their time follows the limit and the deck length.

   Two trials of the 1 mA run at tt were judged by their figures and time together, against the
   run of the committed deck (``build/bench_converter_tt4``).

   .. list-table::
      :header-rows: 1

      * - Trial
        - Outcome
        - Run folder
      * - reltol = 1e-3 and 0.1 fF from every node to ground (``cshunt = 1e-16``)
        - stopped with "timestep too small" at 13.9 us in the ``dinner`` diode of S2's isolbox
          (``xpc1.xia2``), as the earlier trials at 12 to 13 us did; 44,677 steps accepted up to
          there, 65 for each CLK1 edge against 177
        - ``build/bench_trial_t2_reltol_cshunt``
      * - step limit 1 ns
        - ran to its end with 80,026 steps accepted and 33,280 rejected in 14.8 minutes, against
          92,175, 30,850 and 14.7 minutes; mean VOUT moved by 0.07 mV, ripple by 0.09 mV,
          efficiency by 0.12 points and the drift from 0.323 to 0.295 mV/us
        - ``build/bench_trial_t1_tmax1n``

   Neither is kept. The first does not finish. The second saves no time, since the steps it
   leaves out between edges return as rejected steps at the edges, and its drift moves by more
   than a tenth of the row's 0.2 mV/us. The diode that stops the looser runs is the p-well to
   deep n-well junction of the isolbox, which the kit models with a 5e5 ohm series resistance and
   no capacitance of its own. The kit's own model card is not changed here, and the trial shows
   that a small shunt capacitance is not enough, so the tolerances stay at reltol = 1e-4 with the
   0.5 ns limit.

Start-up controller
-------------------

Trim search ended at 00000
   The first controller kept SOFT high through the search, as in RESET, but SOFT also pulls VCTRL
   to ground in the amplifier, so SENSE read low at every step and each start-up run at tt and ss
   ended with code 00000 and trim_fault set. SOFT now falls when the search starts, while CAL holds
   the soft-start node high, and rises again in PARK.

Start-up deck ran twice
   In batch mode ngspice ran the start-up deck a second time after its control block, and the
   second run found the Icarus simulation already used, which doubled the run time to 17.7 minutes
   at ss and failed the run. The control block now ends with quit. One ss start-up run then takes
   about 9 minutes alone and 13 minutes or more beside seven others, against the 10 minutes of the
   plan, so the bench is capped at 15 minutes and the run time is listed as open.

Start-up relaxes instead of ramping (open)
   In the start-up runs at tt and ss, VOUT jumps to about 0.8 V when HOLD falls, decays, and then
   rises in bursts, because VCTRL moves through C_c at the amplifier's bias-limited rate while
   the stage pumps hard. After the step to 1 mA VOUT falls below 0 V at ss before it recovers, and
   the bottom plates reach -0.35 to -0.51 V in the first cycles. The fix belongs in the amplifier
   (a working slew boost and an output branch that BOOST raises) and in the first cycles after
   HOLD; both rows are listed.
