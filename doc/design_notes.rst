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

First packets pulled the bottom plates below ground
   When HOLD falls at start-up VOUT is near 0 V, so each flying half meets VOUT with about
   VIN - 2 VOUT across it in its parallel phase. The packet's peak current flows through S2 and
   S4 in series, and S4's share of the drop, about R_S4/(R_S2 + R_S4) of the 2 V with S4 at three
   times S2's conductance, takes the plate below ground. A deck of the whole converter that
   starts with VOUT and the flying halves at 50 mV, VCTRL at 0.64 V (the ring at 5.1 MHz at tt),
   trim 16, 100 uA and the controls static through their drivers' resistance
   (``benches/plate_start.sp``, run through ``benches/crossings.toml``) gave -0.521 V at tt with
   16.0 mA from PVIN at the first packet (``build/ps_tt0``). The phase driver now holds S2's
   pull-up weak for about 3 us after HOLD_H falls. A 0.3/20 um PMOS charges a 1.4 pF MIM from
   about 0.5 uA once HOLD_H is low, and an NMOS resets it while HOLD_H is high. Until an
   inverter on that node trips, the S2 driver's PMOS takes its current through a 0.3/3 um
   device of about 4 uA instead of a 24 um enable PMOS, so S2's gate rises at about 30 mV/ns
   and S2 passes the packet in saturation. Nothing flows once the node has settled at either
   level. A 0.3/1 um device gave -0.272 V at tt (``build/ps_tt1``).

   ======  ===================  =========  ===========  ==================
   Corner  Lowest bottom plate  PVIN peak  Ring (MHz)   Run
   ======  ===================  =========  ===========  ==================
   tt      -0.163 V             15.3 mA    5.1          ``build/ps_tt2``
   ss      -0.145 V             10.8 mA    1.0          ``build/ps_ss``
   ff      -0.190 V             19.7 mA    14.9         ``build/ps_ff``
   ======  ===================  =========  ===========  ==================

   These are schematic runs of the stage and drivers with the core cells extracted. The weak
   device's length was a deck parameter in ``build/ps_tt1`` and ``build/ps_tt2`` and is 3 um in
   the circuit now. The PVIN peak flows through S1 and S3 in the series phase, which the change
   does not limit. The ``converter`` bench starts switching from its operating point with HOLD
   low, so it runs with the strong pull-up throughout.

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
   sinks the pull-up and pull-down fought and the phase margin at ff fell to -65 degrees. The tail
   is now four PMOS reference units and each sink three NMOS reference units, so a side fires once
   it carries 0.75 of the tail, and at balance both sides are off.

Repaired amplifier held back from the converter, then brought back
   The repaired amplifier was first held back, since with it the whole converter at 1 mA stopped
   with "timestep too small" in the p-well diode of S2's isolbox (``xpc1.xia2``) at 2.6 us (tt) and
   7.8 us (ss) under gear integration, and with a precharge of C_c in place of the initial
   conditions VOUT collapsed to -0.58 V at tt. The first amplifier later stopped at the same diode
   once the ring and trim DAC were extracted, so those stops belonged to the solver as much as to
   the amplifier. Under the trapezoidal integration that the converter benches now use, the
   repaired amplifier with its proportional boost runs the 1 mA bench at every corner (see
   "Whole converter at 1 mA" below), and it is back in ``circuits/error_amp.spice``. One ff run
   still stopped at the same diode at 14.1 us (``build/c1_conv_ff``), from a start with the
   flying capacitors at VREF. With them preset to half of VIN, as the bench now does, the ff run
   completed (``build/c2_conv_ff``).

Zero resistor saturated under large currents
   R_z was a triode copy of the mirror's bottom devices on NG, so its bias moved with the signal and
   it saturated near 0.6 of the tail. Larger currents skipped C_c and VCTRL jumped rail to rail. R_z
   is now a weak-inversion copy, 1.4 times wider, of a diode that carries half the tail, and the
   folding sources carry half the tail, so the amplifier's own pull-up stays below R_z's limit.
   gm R_z is 0.41 to 0.54 at minimum and maximum bias at every corner (``amp_ac``). The boost current
   does not pass R_z, since both firing nodes of the slew detector short it.

Boost switched R_z after its own outputs
   In the first slew runs the pull-up tripped at the same detector level as the bypass of R_z, and
   the drop across R_z reached 458 mV at the start of an upward step (``amp_slew``, tt), which
   showed as a step of VCTRL. At the end of a step the pull-up still conducted after the bypass had
   opened, and VCTRL rose 0.15 V before it settled. The pull-up's inverter is now a weak device
   against two reference units, so it trips only once the bypass conducts, the pull-down's switch
   is a tenth of its bypass, and the floor's sense node also shorts R_z while the floor lifts
   VCTRL. With VCTRL below 1.2 V the drop now stays within 21 to 33 mV at every corner.

Slew detector blind to the soft start
   The detector compared VOUT with VREF alone, so with SS and VOUT at 0 V it pulled VCTRL up as soon
   as HOLD fell. Its positive side now has a twin device on SS, as the input pair has, so both see
   the lower of SS and VREF. A DC sweep of the output current against error, with VCTRL held at
   0.6 V and BOOST high, put the band edge (1 uA of boost) at 40 mV at ss, 46 mV at tt and 55 to
   58 mV at ff.

BOOST changed the amplifier's ratios
   BOOST added core current to the bias line, which raised the line 31 times and the tail 3 times
   at minimum bias, so the fold-to-tail ratio and the offset moved between calibration and RUN.
   The line's master is now three units, and BOOST opens two of them, so the tail, the folding
   sources, the zero device's bias and the trim units all carry three times their share of the
   same line current. The trim step is 1.01 mV at the calibration bias and 1.05 mV at minimum
   bias (``amp_trim``, tt), and over 100 mismatch samples the best code moved by one step at most.

Offset beyond the trim range
   The mirror's bottom devices carried 1.5 times the tail, so their mismatch reached the input three
   times over, and the offset sigma was about 8.6 mV against a trim range of +16.3/-15.2 mV. The
   folding sources are now half the tail, so the bottom devices carry the tail, and they are
   16 um / 4 um (64 um2). The results table below gives the sigma over 100 samples.

C_c drawn as one MIM device
   C_c was one cap_cmim of 33,306 um2, above the kit's 5,625 um2 per MIM device (MIM.g), and its
   bottom plate was missing. C_c is now six 75 um square units (50.7 pF), and a cparasitic of
   405 fF on the zero-resistor node stands for the Metal5 bottom plate at 12 aF/um2.

Open-loop bench measured another circuit state
   The DC servo of ``amp_ac`` fell back to a transient operating point at two corners, which left
   VCTRL railed with the boost on. The bench now holds VCTRL at its target through a 1 GH inductor,
   sweeps VOUT in DC for zero output current, checks the result by sweeping the held VCTRL at that
   input for the open-loop zero crossing, and prints the difference as ``op_error_min_mv`` and
   ``op_error_max_mv``. No operating point of the bench falls back to a transient one.

Soft start stopped the converter bench at its first time point
   The first rounding circuit steered the soft-start current with a PMOS pair whose tail and well
   floated. The converter bench starts with SS at 1.1 V and the supplies at 0 V, and that run
   stopped at its first time point. An NMOS pair on SS and VREF now takes three quarters of the
   charging current from SS as SS passes VREF. SS rises at 0.16 V/us (tt), slows over its last
   0.3 V and reaches 0.9 V 5.9 us after SOFT falls, then continues to AVIN at a quarter of that
   rate. At ss the ramp takes 9.9 us and at ff 3.3 us, since its current follows the bias core.

VCTRL floor above the light-load frequency
   The first floor held the ring at 33 kHz at tt and 62 kHz at ff, but at ff the 5 uA load needs
   only about 21 kHz (R_SSL at 2.4 V), so the floor would have lifted VOUT at light load. The floor's
   copy of MNC is now 12 times MNC, and the ring runs at 14.0 kHz (ff), 8.6 kHz (tt) and 4.7 kHz
   (ss) with VCTRL at the floor. The floor follows the bias core, while the light-load frequency
   falls with VIN, so it cannot sit at the 5 uA level at every corner. At ss it is 96 mV of VCTRL
   below that level, at ff 15 mV.

Floor fed the benches' holding sources
   The floor is on while CAL_H and SOFT_H are low, so it fed ``amp_trim``'s source at
   VCTRL = 0.15 V and ``bias_start``'s holding resistor. The trim bench now holds VCTRL 30 mV above
   the floor it finds, and the bias start-up bench keeps CAL_H high with the ramp, as in reset,
   which also holds MN9's gate low.

Fixed boost drove VCTRL past its level
   The first repaired boost fired a fixed 50 uA pull-up or pull-down once the error left the
   band, so in start-up VCTRL crossed its working level at full rate, and VOUT relaxed between
   0.83 V and 1.07 V. Each detector side's current beyond its three-unit sink now flows into a
   firing diode (1 um / 0.5 um), which the pull-down mirrors 60 times and the pull-up 4 times into
   a PMOS diode and 20 times again. The boost thus grows with the error beyond the band, up to
   the whole detector tail (about 48 uA down and 64 uA up). The slew figures are in the results
   table below. Start-up still relaxes with this boost (see "Start-up relaxes instead of ramping").

R_z bypass let go before the pull-up
   Gated from DN alone, the bypass of R_z opened while the slower pull-up gate PUG still drove
   C_c, and the tail of the pull-up current raised CCB by 0.26 V. With bypass devices smaller than
   the boost outputs they served, the bypass itself saturated and CCB reached 0.42 V. Each bypass
   is now 2.5 times its output (200 um and 150 um, 0.5 um long), and a second one on the pull-up
   side follows a copy of the pull-up mirror, so it lets go last. The drop stays within 45 to
   48 mV at every corner (``amp_slew``). The runs that showed the two faults were made on an
   earlier netlist and their folders are not kept.

Floating pull-up gate gave false operating points
   With BOOST high and both detector sides off, PUG floated between off devices, and at ss
   ``amp_ac`` found no real operating point. A PMOS of 0.15 um / 50 um now leaks a few nA and holds
   PUG at AVIN.

Soft-start node dropped when BOOST fell
   The gates on SS (the input pair's twin and the detector's twin, about 0.2 pF) coupled the
   detector tail's fall onto SS when BOOST fell, and SS dropped 0.25 V against its 0.22 pF. CSS is
   now 0.66 pF (21 um square), and the ramp current and its rounding sink are three times larger,
   so the ramp keeps its rate.

Floor too slow to stop a boosted fall
   The floor's sense node FX moves only about 0.1 V/us, so a pull-down at 0.5 V/us carried VCTRL
   into the ring's dead span before the floor acted. A faster copy of the floor sense (node FB,
   about 40 nA, the same copy of MNC) shunts the pull-down's firing diode once VCTRL nears the
   floor.

Calibration ran before the bias line settled
   The bias line IREF_TRIM carries only the core copy's 40 nA while CAL is high, and it must fall
   about 0.77 V from AVIN after the supply ramp. With a 5 us ramp at tt it was still at 1.96 V
   when the search started and 1.70 V when it ended, against 1.43 V settled, so the amplifier
   had almost no current and the search ended at 00000 (start-up run ``build/st2_diag``). The
   bias core itself had started within the ramp. While CAL and SOFT are both high, which happens
   only in reset, four core copies (about 160 nA) now pull the line down. In a scratch deck of
   the amplifier alone with the same ramp (``build/core_start``, tt), the line is 174 mV below
   its level when the search starts and within 10 mV of it 10 us later, so the search starts
   with more bias rather than less. Twenty copies pulled the line 0.8 V too low, one or two left
   it above its level.

Slew pass with BOOST low started from a transient operating point
   At ss the second ``amp_slew`` pass (BOOST low, judged by no row) fell back to ngspice's
   transient operating point: VCTRL 0.532 V, 57 mV above the floor (``build/c7_amp_ss``; before
   the ``.nodeset`` of ``build/as_ss1``, 0.580 V in ``build/as_ss0``). Cause: dynamic gmin
   stepping ran out of its default 100 iterations a step. Fix: ``itl1=2000`` beside the
   ``.nodeset``; in ``build/c7_amp`` (extracted amplifier) every pass at tt, ss and ff converges
   by gmin stepping at the floor (0.369, 0.475, 0.242 V), and the judged slews are unchanged.

Bias start-up searched an operating point with no supply
   At ss ``bias_start`` fell back to a transient operating point at t = 0, where AVIN is 0 V
   (``build/c7_amp_ss``). Cause: an operating point searched with no supply. Fix: the ramp starts
   from the unpowered circuit (``uic``); ``build/c7_amp`` gives 455.6, 340.9 and 618.6 nA (tt, ss,
   ff, extracted amplifier) with no fallback.

Error amplifier results
~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``error_amp`` as it is now, extracted from its layout, with
``trim_dac`` extracted at code 10000, run by ``signoff sim signoff/hatchpump.toml amp_ac amp_slew
bias_start`` at each corner, in ``build/f2_amp_tt``, ``build/f2_amp_ss`` and ``build/f2_amp_ff``.
Every operating point that a row reads was reached by gmin stepping. The ss figure of the
second ``amp_slew`` pass (BOOST low) comes from ``build/as_ss1``, after the bench's start was
mended (see "Slew pass with BOOST low started from a transient operating point"). The crossings
further down were run on the amplifier of commit d7737a8, before R_b.

Open loop (``amp_ac``). Minimum bias is VCTRL 30 mV above the floor with BOOST low, and maximum bias
is VCTRL = 0.8 V with BOOST high.

======================  =========  =========  =========
Figure                  tt         ss         ff
======================  =========  =========  =========
pm_min_deg              113.6      113.8      111.3
pm_max_deg              119.3      120.4      118.2
op_error_min_mv         0.002      0.002      0.013
op_error_max_mv         0.0001     0          0.0002
gm R_z, minimum bias    0.42       0.42       0.39
gm R_z, maximum bias    0.51       0.53       0.49
ugf_min_hz              1729       1399       2079
ugf_max_hz              80,061     48,941     114,500
VCTRL floor (V)         0.370      0.476      0.242
Supply at minimum (uA)  0.57       0.43       0.77
======================  =========  =========  =========

Slew (``amp_slew``). The boost figures are taken between VCTRL = 0.55 V and 0.95 V for 100 mV of
error, both ways. The zero-node figure is the highest CCB while VCTRL is below 1.2 V, which with
R_b is the short peak at a firing from rest (see "Boost without a proportional term"); while the
boost fires on, CCB sits near 0.2 V up and -0.08 V down at tt. The DC rows come from a sweep of
the output current against error with VCTRL held at 0.6 V and BOOST high, divided by C_c.

===============================  ==================  ==================  ==================
Figure                           tt                  ss                  ff
===============================  ==================  ==================  ==================
slew_up_v_per_us                 1.18                0.76                1.51
slew_down_v_per_us               0.57                0.34                0.82
Highest CCB, BOOST high (mV)     414                 292                 512
Inside the band, up (mV/us)      9.3                 8.7                 27.5
BOOST low, 100 mV up (mV/us)     0.92                0.64                1.35
DC, up at 60 / 100 / 150 mV      0.39 / 1.13 / 1.57  0.34 / 0.74 / 0.91  0.18 / 1.49 / 2.47
DC, down at 60 / 100 / 150 mV    0.16 / 0.50 / 0.72  0.15 / 0.32 / 0.41  0.08 / 0.67 / 1.18
===============================  ==================  ==================  ==================

The DC rows are in V/us. The boost grows with the error beyond the band, so at 60 mV it is about
a third of its value at 100 mV.

Bias start-up (``bias_start``, VIN ramped over 100 us with CAL_H high): 557 nA (tt), 417 nA (ss) and
753 nA (ff), in the same runs.

VCTRL floor. In a scratch deck in ``build/amp_scratch``, with VCTRL held at 0.2 V and 20 mV of
error, the floor sources 18 uA (tt), 13 uA (ss) and 22 uA (ff) while CAL_H and SOFT_H are low. With
either of them high, its sense node sits at 0 V and it sources nothing. With VCTRL held at the
floor level, the ring alone runs at 8.6 kHz (tt), 4.7 kHz (ss) and 14.0 kHz (ff) in runs of the
ring's schematic in the same folder.

Trim and offset (``amp_trim``, tt, ``--samples 100 --seed 1``, run ``build/amp_trim_mc100``, 45
minutes beside other runs on three cores). This run outside CI simulated the amplifier extracted
from the layout of commit d7737a8 through ``signoff/hatchpump.toml``. The amplifier of the present
netlist differs from it only in the R_z bypass devices and the order of its wiring tracks (see
"Load step limit-cycles with the drawn amplifier"), which set no DC offset, so the run was not
repeated on it.

================================================  =====  =====  =================
Figure (mV)                                       Mean   Sigma  Lowest to highest
================================================  =====  =====  =================
Offset before trim, code 10000, calibration bias  0.64   3.12   -7.85 to 9.14
Offset before trim, code 10000, minimum bias      0.61   3.39   -8.61 to 9.74
Offset after trim, magnitude, calibration bias    0.25   0.15   0.02 to 0.51
Offset at minimum bias with the calibration code  0.31   0.20   0.01 to 0.82
Trim step, calibration bias                       1.011  0.016  0.975 to 1.052
Trim range above code 10000                       16.18  0.20   15.74 to 16.63
Trim range below code 10000                       15.15  0.33   14.49 to 16.00
================================================  =====  =====  =================

The sigma before trim, 3.12 mV, is a fifth of the trim range. No sample ended its search at 00000
or 11111 (codes 8 to 25), and the best code at minimum bias was the calibration code in 80 samples
and one step away in the other 20. The ``amp_offset`` row holds the sigma within 5 mV on 8 samples
in CI. The same 100-sample run on the netlist of commit a217ff5 gave a sigma of 3.29 mV,
a trimmed offset of 0.50 mV at most and the calibration code as the best minimum-bias code in 74
samples.

The first point of each DC sweep in the trim bench, at -40 mV of error with BOOST high, sits at the
edge of the slew band and is reached by ngspice's transient fallback. The sweep continues from it,
and each crossing lies within the sweep, near zero error. The crossings step evenly by about 1 mV
a code. A sweep from -35 mV still fell back in each of eight samples (``build/amp_trim_tt``), so the
fallback stays open.

Run times on this machine, shared with other runs: ``amp_ac`` 6 to 9 s, ``amp_slew`` 7 to 8 s,
``bias_start`` 2 to 3 s and ``amp_trim`` about 40 s a sample, at each corner.

Whole converter at 1 mA
   The ``converter`` bench with this amplifier, schematic, in runs ``build/c6_conv_tt``, ``_ss``
   and ``_ff``. The bench now starts from a DC operating point with the flying capacitors held at
   half of VIN and VCTRL at a fit in VIN of where the runs settle, and runs at reltol 3e-4 with
   KLU (see "Steps spent at the phase-driver edges"):

   ================================  ======  ======  ======
   Figure                            tt      ss      ff
   ================================  ======  ======  ======
   VOUT mean (V)                     0.900   0.900   0.900
   Ripple (mV)                       12.9    3.7     22.0
   Efficiency (%)                    73.7    75.3    68.3
   fsw (MHz)                         6.22    12.24   4.55
   VCTRL (V)                         0.688   0.843   0.554
   Lowest bottom plate (V)           -0.102  -0.067  -0.181
   AVIN current (uA)                 6.20    11.26   5.56
   Drift over the window (mV/us)     0.005   0.024   0.003
   CPU time (minutes)                8.6     13.2    7.1
   ================================  ======  ======  ======

   Each operating point was reached by gmin or source stepping, never by the transient fallback.

Bench window read the loop's slow pole
   From the uic start the 1 mA window still moved at 0.149 mV/us (tt), 0.437 mV/us (ss) and
   0.351 mV/us (ff) (``build/c2_conv_*``). When HOLD fell, VOUT dipped to about 0.77 V, since
   VCTRL dropped from 0.69 V to about 0.60 V while the amplifier's bias started from 0 V, and the
   loop then closed on its slowest pole. With gm R_z near 0.5 and a stage gain G of about 4 to 5
   from VCTRL to VOUT, that pole lies near (gm / C_c) G / (1 + gm R_z G), a time constant of about
   5 to 6 us at 1 mA at ff, where the adaptive bias gives gm of about 6 uS. A run at ff with the
   amplifier's nodes saved (``build/dg_ff``) showed the input pair in its linear range and VCTRL
   moving 0.5 mV/us between 5 and 10 us. Presetting the flying capacitors to half of VIN did not
   remove the dip, and the first ff run with them at VREF stopped at 14.1 us on the isolbox
   diode (``build/c1_conv_ff``). Starting from an operating point removed the dip (0.105 mV/us at
   ff in a run ``op_conv_ff`` of a scratch copy of the checkout, at reltol 1e-4), and a start 12 mV below the settled VCTRL still
   left 0.221 mV/us at ss (``build/c5_conv_ss``), so the start level is now fitted at each
   corner.

Converter at ss passed the 30-minute limit
   In CI on a clean clone, the ``converter`` run at ss had not finished after 30 minutes, so
   ``efficiency_1m``, ``ripple_1m`` and ``bottom_plate`` at ss had no value. The same 16 us run
   took 23.1 minutes of CPU beside other runs (``build/x5_converter_ss``). Since the run starts
   from a searched operating point within 1% of the load current, it no longer needs the 12 us
   settle that the ``uic`` start needed, and the window from 6 to 10 us now stands in. The 10 us
   runs (``build/cs6_conv_tt``, ``_ss``, ``_ff``, schematic with the error amplifier, ring VCO and
   trim DAC extracted, each beside two other converter runs) against the 16 us runs
   (``build/cv_tt3``, ``cv_ss``, ``cv_ff``):

   ==============================  ===============  ===============  ===============
   Figure, 16 us run / 10 us run   tt               ss               ff
   ==============================  ===============  ===============  ===============
   VOUT mean (V)                   0.8999 / 0.9000  0.9003 / 0.9004  0.9008 / 0.9012
   Ripple (mV)                     12.96 / 12.97    3.60 / 3.65      21.94 / 21.99
   Efficiency (%)                  73.75 / 73.79    75.18 / 75.25    68.44 / 68.65
   Lowest bottom plate (V)         -0.101 / -0.101  -0.067 / -0.067  -0.178 / -0.178
   Drift over the window (mV/us)   0.005 / 0.007    0.014 / 0.029    0.018 / 0.047
   fsw (MHz)                       6.22 / 6.22      12.2 / 12.2      4.56 / 4.57
   CPU, whole bench (minutes)      11.6 / 8.8       23.1 / 15.0      13.4 / 9.2
   ==============================  ===============  ===============  ===============

   The 16 us CPU times are those of the run-time table ("Run times with the amplifier extracted",
   ``build/x1_conv_tt``, ``x5_converter_ss``, ``x5_converter_ff``), since the 16 us runs above did
   not record theirs; the 10 us times are ``time -v``'s user time of each ``signoff sim``.

   Every figure moved by less than a tenth of its margin to its limit, and every operating point
   was reached by gmin stepping. The drift at ff grew from 0.018 to 0.047 mV/us, a quarter of its
   0.2 mV/us limit.

Load step limit-cycles at ff
   With this amplifier the ``load_step`` run at tt meets its band (``build/l1_step_tt``: 0.889 to
   0.909 V from 6 us after the step, 19.7 mV peak to peak over the last 2 us at 1 mA, undershoot
   197 mV, overshoot 192 mV). At ff (``build/l1_step_ff``) the loop relaxes with AWAKE high: after
   the step to 1 mA, VCTRL swings between the floor (0.18 V) and 0.86 V with a period of about
   2.6 us, and VOUT between 0.71 V and 1.11 V, against a VCTRL of about 0.55 V that 1 mA needs.
   Before the step the bench's start at 20 uA was also 90 mV of VCTRL too high at ff (0.44 V
   against the 0.33 V where the 20 uA run settles), so VOUT rose to 0.99 V before AWAKE. The cause
   is the same as in start-up: while the boost fires, R_z is bypassed, so the loop is two
   integrators (C_c and the tank) with the stage's delay and no damping, and at ff the boost and
   the stage are fastest. A boost path that keeps a proportional term (the boost current through
   a defined resistance in series with C_c, as R_z gives the small-signal loop) is the next step.

Load step limit-cycles with the drawn amplifier
   With the amplifier extracted, the ``load_step`` run at tt limit-cycles after the step to 1 mA
   (``build/x1_step_tt``: 236 mV peak to peak over the last 2 us, VOUT 0.78 to 1.01 V, VCTRL 0.58
   to 0.89 V with a period of 1.8 us), while the same deck on the schematics settles
   (``build/x3_step_tt_sch``: 20.0 mV, band 0.885 to 0.905 V). Both start from the operating
   point at 20 uA. Copies of the extracted run with some of the amplifier's wiring capacitance
   taken out, run to 10 us, show where it acts (peak to peak from 8 to 10 us):

   ================================================================  ===========  ==============
   Extracted amplifier                                               Folder       Peak to peak
   ================================================================  ===========  ==============
   as extracted                                                      x1_step_tt   237 mV
   without the wiring on the boost's gate nodes (DN, DP, PUG, RBN)   x4_d1        29 mV
   without the wiring on CCT, CCB and VCTRL                          x4_d2        227 mV
   without the couplings of the gate nodes, rail loads kept          x4_e1        132 mV
   without the rail loads of the gate nodes, couplings kept          x4_e2        221 mV
   ================================================================  ===========  ==============

   About 0.42 pF of wiring (25 fF from CCT to DN and 54 fF from DN to DP among it) on nodes that
   the firing diodes charge with less than 1 uA, beside the 0.5 pF gate of the R_z bypass XRB4,
   delays the boost by a few hundred nanoseconds, and the loop then relaxes as at ff. Moving
   those buses apart with empty tracks removes the couplings but not the rail loads (``x4_e1``
   still limit-cycles), so the layout was left as it was. The boost's gate nodes need a lower
   impedance, or a boost path with a proportional term, before the load step holds with the
   drawn amplifier. At ff the run with reltol = 3e-4 stops at 7.8 us with "timestep too small"
   in S2's isolbox diode during the limit cycle (``build/x1_step_ff``); with reltol = 1e-4 it
   runs to its end (``build/x2_step_ff_diag``, 753 s) with 436 mV peak to peak, and the lowest VOUT
   after AWAKE falls is 0.802 V, so ``load_step_awake_low`` misses at ff as well.

Boost without a proportional term (attempts on the load step)
   Each variant below is the drawn amplifier, extracted, in the ``load_step`` bench run alone
   through ``signoff sim signoff/hatchpump.toml load_step --corner X`` (reltol = 3e-4 unless
   marked), with every other block as before. The figure is the VOUT peak to peak over the last
   2 us at 1 mA (``settled_pp_mv``, at most 30 mV) and the band is the lowest and highest VOUT
   from 6 us after the step (0.875 to 0.925 V). At 1 mA the ripple alone is about 13 mV at tt,
   4 mV at ss and 22 mV at ff.

   ==========================================================  ======  ========================  ====================================
   Amplifier                                                   Corner  Peak to peak, band        Run folder
   ==========================================================  ======  ========================  ====================================
   As drawn at d7737a8 (XRB4 on DN, buses in name order)       tt      236 mV, 0.78 to 1.01 V    ``build/x1_step_tt``
   As drawn at d7737a8, reltol = 1e-4                          ff      436 mV, 0.68 to 1.12 V    ``build/x2_step_ff_diag``
   1. XRB4 removed, XSC and XRD 8 um                           tt      17.8 mV, 0.880 to 0.898   ``build/v1_step_tt``
   1. XRB4 removed, XSC and XRD 8 um                           ff      111 mV, 0.859 to 0.970    ``build/v1_step_ff``
   2. As 1, tracks and buses spread                            tt      19.3 mV, 0.876 to 0.896   ``build/v3_step_tt``
   2. As 1, tracks and buses spread                            ss      4.7 mV, 0.903 to 0.908    ``build/v3_step_ss``
   2. As 1, tracks and buses spread                            ff      35.6 mV, 0.863 to 0.899   ``build/v3_step_ff``
   2. The same, reltol = 1e-4                                  ff      28.6 mV, 0.877 to 0.906   ``build/v3r_step_ff``
   3a. As 2, XSC and XRD 16 um (faster bypass)                 ff      315 mV, 0.756 to 1.071    ``build/v4a_step_ff``
   3b. As 2, a 50 um XRB4 back on DN                           ff      375 mV, 0.725 to 1.100    ``build/v4b_step_ff``
   3c. As 2, pull-up XSU 16 times XSP                          ff      298 mV, 0.766 to 1.064    ``build/v4c_step_ff``
   3d. As 2, XSC and XRD 4 um (slower bypass)                  ff      25.2 mV, 0.894 to 0.919   ``build/v5a_step_ff``
   3e. As 2, pull-up XSU 24 times XSP                          ff      23.4 mV, 0.890 to 0.914   ``build/v5b_step_ff``
   4. As 3a with R_b of 3 kohm (built)                         tt      16.3 mV, 0.883 to 0.900   ``build/v6a_step_tt``
   4. As 3a with R_b of 3 kohm (built)                         ss      8.1 mV, 0.885 to 0.893    ``build/v6a_step_ss``
   4. As 3a with R_b of 3 kohm (built)                         ff      23.5 mV, 0.883 to 0.907   ``build/v6a_step_ff``
   4. The same, reltol = 1e-4                                  ff      23.1 mV, 0.884 to 0.907   ``build/v6ar_step_ff``
   4b. As 3a with R_b of 4.6 kohm                              ff      24.9 mV, 0.880 to 0.905   ``build/v6b_step_ff``
   ==========================================================  ======  ========================  ====================================

   Removing XRB4 took its 0.5 pF gate off the firing diode DN, and the step settled at tt (1). At
   ff it still relaxed until about 6 us after the step and then sat 30 to 70 mV above VREF. Ordering each channel's tracks and the buses so that every net
   that moves while the boost fires lies between nets that a supply or a logic driver holds
   (``spread`` in ``layout/core.py``, at no cost in area) cut the coupling from DN to DP from
   32 fF to 6.4 fF and from C_c's top plate to DN from 24 fF to 3.6 fF, and DN's wiring from 75
   to 58 fF (2). At ff the relaxation then died out after about five swings, but the figure sat
   at the limit and moved with the tolerance (35.6 mV against 28.6 mV). Variants 3a to 3e show
   what damps it: the bypass of R_z lags the pull-up, so at the start of each firing the boost
   current flows through R_z and lifts VCTRL at once. A faster bypass (3a,
   3b) takes that kick away and the loop limit-cycles at 300 to 375 mV; a slower one (3d) makes
   the kick larger and the step settles, but ``amp_slew`` then saw CCB rise by 0.79 V (tt) to
   0.96 V (ff) and VCTRL jump through its slew window at 26 V/us (tt) and 61 V/us (ff), the jump
   that the first review's R_z finding forbids. The boost and the tank are two integrators, and
   the accidental kick was the only proportional term while the boost fired.

   The built design (4) makes that term a part: the bypass devices XRB1 and XRB2 now reach ground
   through R_b (XRBR, 1.5 um / 1 um in triode with its gate on AVIN, about 3 kohm), and XRB1's
   gate copy is four times the pull-up diode so that the bypass follows the pull-up closely. In
   ``amp_slew`` at tt (``build/v6a_amp_tt``, waveform read from a copy of the deck with CCB
   written out) CCB sits at 0.14 to 0.21 V while the full pull-up lifts VCTRL from 0.7 V to 2 V
   and at -0.07 to -0.09 V while the pull-down brings it back. Its peak of 0.41 V comes at a
   firing from VCTRL near 0 V, where the pull-up mirror starts from off, and falls to 0.2 V within
   about 0.1 us. Start-up, which fires the pull-up from VCTRL = 0 V, was not rerun with R_b. The
   load step then settles at every corner and at both tolerances at ff, with the undershoot at 111 mV (tt), 113 mV (ss) and
   115 mV (ff). R_b of 4.6 kohm (4b) settles as well, and the smaller one was kept for the
   smaller drop. The drawn amplifier with R_b signs off (``signoff run signoff/error_amp.toml``:
   DRC clean, LVS matched, its phase-margin rows met, in a copy of the checkout with the same
   netlist). The schematic's estimated wire loads on DN, DP and PUG (3 fF each) are far below
   the 58 to 126 fF that the extraction gives; every configuration simulates the extracted
   amplifier, so the estimates reach only runs made with ``--schematic``.

   ``load_step_end`` still misses at every corner: after the release VOUT overshoots by 197 mV
   (tt), 105 mV (ss) and 287 mV (ff) and falls back at the 20 uA load's 7.7 mV/us, so the run
   ends 6 us after AWAKE falls with VOUT at 1.09, 0.99 and 1.18 V, and ``load_step_awake_low``
   reads the overshoot rather than the dip that follows it. Reaching the dip takes about 12 us
   (ss) to 37 us (ff) more of simulation at the 0.5 ns step limit, an estimated 3 to 8 minutes of
   CPU a corner more, which the bench does not spend yet.

Open items of the amplifier:

- At ff VOUT runs ahead of the soft-start node over the end of the ramp and the pull-down then
  takes too much off VCTRL (see "Pull-down fired at the end of the ramp").
- The floor follows the bias core while the light-load frequency falls with VIN, so at ss the floor
  sits 96 mV of VCTRL below the 5 uA level.
- The start-up still relaxes (see "Start-up relaxes instead of ramping").

Sense and bit shifters
----------------------

Sense shifter drew current in RUN
   In RUN VCTRL sits near the sense inverter's trip point, where the first circuit drew 0.62 uA
   at tt and up to 16 uA at ff from VDDL. A footer on HOLD_H now opens and a PMOS parks X1 high
   once HOLD has fallen. The ``sense`` bench gives 0.14 nA (tt), 0.005 nA (ss) and 9.7 nA (ff)
   over VCTRL from 0 V to 2.0 V (schematic, ``build/me_sense_*``), with trip points of 0.605,
   0.548 and 0.660 V while HOLD is high.

Precharge too weak at ss
   The sense inverter ran from VDDL, and at ss (1.08 V, -20 C) both of its thick-oxide devices
   sat in weak inversion at the trip point. Diode-connected through XNP for the precharge, it held
   VCTRL through about 3.6 Mohm at ss, against 73 kohm at tt and 15 kohm at ff (nominal devices,
   a current forced into VCTRL, ``build/kick/hold_ss``, ``hold_tt``, ``hold_ff``). The
   amplifier's own current then set the precharge level, 50 to 120 mV above the trip point, and
   the precharge did not settle within its three cycles, so the decisions at ss read where VCTRL
   had been left and not where it went (``build/trim_ss_b``). A four times wider inverter lowered
   the resistance only 1.7 times (``build/kick/hold_ss_x4``). The comparator is now two long
   inverters that run from HOLD_H, which sits at VIN through the search, followed by a
   thick-oxide inverter from VDDL that shifts the result down. Once HOLD has fallen, HOLD_H is at
   ground and a VDDL inverter of HOLD_H parks both comparator outputs low, which replaces the
   footer. The precharge now holds VCTRL through 82 kohm (tt), 113 kohm (ss) and 70 kohm (ff),
   and the two stages draw 3.0, 1.4 and 4.9 uA from HOLD_H at the trip point, nothing from VDDL
   (``build/kick/hv2_hold_*``). The trip points are 0.985, 0.908 and 1.061 V, and the residual
   kick of XNP is +0.49, +0.80 and +0.06 mV on 50 fF (``build/kick/hv2_kick_*_0.3``).
   ``sense_idle`` is 0.058 nA (tt), 0.0014 nA (ss) and 4.4 nA (ff) (``build/sense_hv_tt``,
   ``sense_hv_ss``, ``sense_hv_ff``, schematic). The ss figure is 1.4 pA and is printed in nA
   as it stands, so the bench lists it as printed. With HOLD_H loaded by the comparator, the
   least control swing is 2.22 V (tt), 2.02 V (ss) and 2.43 V (ff) (``build/controls_tt``,
   ``controls_ss``, ``controls_ff``). The planted fault that runs the first stage from VDDL
   fails ``sense_idle`` with 1.46 uA (tt), 0.63 uA (ss) and 2.43 uA (ff)
   (``build/sense_hv_fault_*``). The crossing runs below were made with the earlier sense
   shifter.

Bit shifter idle current
   The sense shifter's idle current has its own row, and the bit shifters had none: a fault that
   makes a bit shifter draw from VIN showed only through the model's efficiency at 20 uA, whose
   fault run reruns the model's block runs at three corners. ``bit_idle`` (``benches/bit_idle.sp``)
   takes the VIN current of one shifter with its input low and one with it high at the operating
   point: 0.0003 nA (tt), 0.000007 nA (ss) and 0.076 nA (ff) (``build/bit_idle``), against 50 nA.
   With the planted fault ``bit_shifter_pulldown_on_input`` applied to a scratch copy, the shifter
   with its input high drew 24,313 nA at tt (``build/bit_idle_fault`` of that copy), and the fault
   check now names this row.

Crossing corners
----------------

Each block bench below was run once on the schematic through ``benches/crossings.toml``
(``build/me_x_stage_slow``, ``build/me_x_stage_fast`` and ``build/me_x_controls``). None of
them stopped working or missed its row there.

============= ========== ============== ==================== ===========
Corner        ``stage``  dead time (ns) lowest plate (V)     ``controls``
============= ========== ============== ==================== ===========
ss_high_cold  20 MHz     0.81 to 1.09   -0.135               2.424 V
ss_bcs        20 MHz     1.05 to 1.41   -0.073               2.021 V
ff_low_hot    4 MHz      1.04 to 1.36   -0.079               2.018 V
ff_wcs        4 MHz      0.83 to 1.07   -0.176               2.421 V
============= ========== ============== ==================== ===========

The ``sense`` bench gave 0.005 nA (ss_bcs) and 9.7 nA (ff_wcs) at the same crossings.

The extracted amplifier's block benches were run at the same crossings (``build/x6_cross_amp_ac``,
``build/x6_cross_amp_slew`` and ``build/x6_cross_bias_start``), and every row holds there:

============= ================ ================ =============== ================= ============
Corner        PM, min bias     PM, max bias     Slew up (V/us)  Slew down (V/us)  bias_start
============= ================ ================ =============== ================= ============
ss_high_cold  114.0 deg        119.4 deg        0.80            0.45              627 nA
ss_bcs        113.5 deg        119.9 deg        0.90            0.56              497 nA
ff_low_hot    110.7 deg        117.3 deg        1.06            0.69              583 nA
ff_wcs        111.0 deg        118.7 deg        0.95            0.56              615 nA
============= ================ ================ =============== ================= ============

The crossing configuration had its own ``amp_slew`` bench, which clashed with the main
configuration's once that bench moved there, so it now takes the main configuration's.

The ``converter`` bench with its searched start was run at the crossings of ss and ff, 2.0 and
2.4 V, -20 and 85 C (VDDL 1.08 V with 2.0 V and 1.32 V with 2.4 V), schematic with the core
cells extracted. Two of the eight are the sign-off corners ss and ff (``build/cv_ss``,
``build/cv_ff``, see "Converter at the sign-off corners with the searched start").

===================  ===========  =======  ======  ==========  ========  ============  ===========  ==========================
Crossing             Start VCTRL  VOUT     Ripple  Efficiency  fsw       Bottom plate  Drift        Run
===================  ===========  =======  ======  ==========  ========  ============  ===========  ==========================
ss, 2.0 V, -20 C     0.8435 V     0.9003   3.6     75.18%      12.2 MHz  -0.067 V      0.014 mV/us  ``build/cv_ss``
ff, 2.4 V, 85 C      0.5571 V     0.9008   21.9    68.44%      4.56 MHz  -0.178 V      0.018 mV/us  ``build/cv_ff``
ss, 2.4 V, 85 C      0.6461 V     0.9008   21.4    69.84%      3.75 MHz  -0.154 V      0.055 mV/us  ``build/cx_ss_24_85``
ss, 2.4 V, -20 C     0.7390 V     0.9005   22.7    70.33%      3.73 MHz  -0.140 V      0.036 mV/us  ``build/cx_ss_24_m20b``
ss, 2.0 V, 85 C      0.7947 V     none     none    none        none      none          none         ``build/cx_ss_20_85``
ff, 2.0 V, -20 C     0.7452 V     none     none    none        none      none          none         ``build/cx_ff_20_m20``
ff, 2.0 V, 85 C      0.6791 V     none     none    none        none      none          none         ``build/cx_ff_20_85b``
ff, 2.4 V, -20 C     not run      none     none    none        none      none          none
===================  ===========  =======  ======  ==========  ========  ============  ===========  ==========================

VOUT is in volts and ripple in millivolts, peak to peak. Two faults remain open at the crossings:

- At ss, 2.4 V and -20 C the fitted guess of 0.5546 V left the ring without a whole period, and
  the search raised it twice by 0.1 V and then found 0.739 V. The run reached its end, but signoff
  voided it, since the measures of the two runs without a period failed in ngspice. The figures
  above are read from its log, and its drift was fitted by ``python3 -m hatchpump.drift`` on the
  run folder. The search must test for a period without a measure that can fail.
- At ss, 2.0 V and 85 C and at ff, 2.0 V at both temperatures the ring runs at 14 to 36 MHz
  near the fitted guess, and four or five search runs and the 16 us run together passed the
  30-minute limit of a signoff run. The search's runs need to be shorter at high fsw (they need
  only a few periods), or the guess closer.

Clock shifter
-------------

No output at the top of the VCTRL range
   The shifter's sink, three times MNC, overpowered the input PMOS above about 1.4 V of VCTRL, so
   the clock stopped. A loop that ever drove VCTRL that high would then lose its clock and latch.
   A long series NMOS with its gate on AVIN now limits the sink near 50 uA, and the shifter
   toggles at 187 MHz with VCTRL = 1.8 V (VCO and shifters alone, tt).

Ring VCO ceiling
----------------

The stage's current at a fixed VOUT rises with fsw only up to a peak, since the dead time and the
gate edges take a growing share of each half period beyond it. Slow devices on 2.0 V at 85 C have
the lowest peak, 1.20 mA near 28 MHz, while the ring without a limit runs to 134 MHz with VCTRL
at the top of its range. ``ring_vco`` therefore holds VCTRL at a ceiling where the ring runs below the peak. A
copy of MNC is compared with the current of a long PMOS at full drive, whose fall with temperature
follows the phase drivers' speed, and above the ceiling the difference charges CY, whose NMOS
sinks VCTRL. The sink acts on VCTRL itself, so the clock shifters and the amplifier's adaptive
copy are held with the ring, and it works through a device on the ring's gate, which keeps it
from pulling VCTRL below about one threshold and leaves only a drain on VCTRL in calibration.
At light load and in calibration the ceiling draws nothing; at 1 mA it adds 0.30 uA to AVIN at tt
(``converter`` at tt, 6.44 against 6.14 uA and 73.75 against 73.79% in ``build/cv_new_tt`` and the
unchanged design's ``cv_old_tt``, schematic with the core extracted).

The table compares the stage's current against fsw (``stage`` bench, ideal clock through 500 ohm,
both cells, VOUT held at 0.90 V, schematic) with the ring's frequency at the ceiling (``vco_range``
through ``benches/crossings.toml``, VCTRL pulled up through 10 kohm, extracted ring, runs
``build/vr_final``). The peak is the highest point of a sweep at 10, 15, 20, 25, 30, 40, 50, 60,
80, 100 and 130 MHz, with 1 or 2 MHz steps near the peak at ss on 2.0 V (runs
``build/scratch/stage8``, ``stage3``, ``stagefine``, ``stagefine2``, ``stagefine3`` and
``build/stage_tt_cross``).

===================  ==================  ================  ==========================
Condition            Stage peak          Ring at ceiling   Stage current at 130 MHz
===================  ==================  ================  ==========================
ss, 2.0 V, 85 C      28 MHz, 1.20 mA     24.6 MHz          0.23 mA
ss, 2.0 V, -20 C     36 MHz, 1.53 mA     33.2 MHz          0.65 mA
ss, 2.4 V, 85 C      40 MHz, 5.52 mA     37.2 MHz          3.50 mA
ss, 2.4 V, -20 C     60 MHz, 7.36 mA     50.8 MHz          5.74 mA
ff, 2.0 V, 85 C      40 MHz, 1.64 mA     35.7 MHz          0.92 mA
ff, 2.0 V, -20 C     60 MHz, 2.22 mA     47.1 MHz          1.66 mA
ff, 2.4 V, 85 C      60 MHz, 7.00 mA     48.1 MHz          5.74 mA
ff, 2.4 V, -20 C     80 MHz, 9.54 mA     62.7 MHz          8.87 mA
tt, 2.2 V, 27 C      50 MHz, 4.20 mA     41.4 MHz          3.01 mA
tt, 2.0 V, 85 C      35 MHz, 1.42 mA     29.5 MHz          1.09 mA at 80 MHz
tt, 2.0 V, -20 C     40 MHz, 1.87 mA     38.5 MHz          1.66 mA at 80 MHz
tt, 2.4 V, 85 C      50 MHz, 6.26 mA     43.7 MHz          5.89 mA at 80 MHz
tt, 2.4 V, -20 C     60 MHz, 8.42 mA     57.7 MHz          8.40 mA at 80 MHz
ss, 2.0 V, -20 C,    40 MHz, 1.49 mA     33.1 MHz          0.71 mA
passives bcs
ff, 2.4 V, 85 C,     60 MHz, 7.21 mA     48.6 MHz          5.68 mA
passives wcs
===================  ==================  ================  ==========================

Start-up into 1 mA latched at ss, 2.0 V and 85 C
   A start-up into 900 ohm with slow devices on 2.0 V at 85 C held VOUT at 0.80 V with VCTRL at
   the top of its range. Above the stage's current peak a higher VCTRL delivers less current, so
   once the boost in RAMP had carried VCTRL past the peak the loop's sign was reversed, and the
   boost held VCTRL at the top while VOUT stayed low. The ceiling above fixes it. The
   ``top_release`` row runs the same fault at every corner in CI, and ``startup_load`` in
   ``benches/crossings.toml`` runs the start-up itself at that crossing. With the ceiling,
   ``top_release`` at 2.0 V and 85 C reads 0.9000 V (tt), 0.8971 V (ss) and 0.8993 V (ff), with
   VCTRL settled at 0.731, 0.783 and 0.678 V (``build/tr_final``, schematic with the core
   extracted). At ss VOUT is still rising by 0.26 mV/us through the window, from a dip to 0.823 V
   just after the release, so ``top_release_drift`` misses there and stays on the pending list.
   ``startup_load`` at ``ss_low_hot`` reads 0.905 V, with VCTRL at 0.82 V and at most 0.83 V in
   its window, and READY at 16.27 us (``build/sl_g10_08``, schematic with the core extracted,
   100 minutes of CPU with a 0.8 ns step limit). In RAMP, VCTRL sits at the ceiling near 0.91 V
   while VOUT stays below 0.12 V from 11 to 15 us, and VOUT then reaches 0.90 V by 16 us.

Ceiling sink left VCTRL at the floor
   The first ceiling sank VCTRL directly, and its reference ran only as far as the copy of MNC let
   it, so nothing flowed at light load. With VCTRL released from above the ceiling, CY stayed high,
   the sink pulled VCTRL and C_c to the floor, and with the copy off nothing discharged CY, so VOUT
   fell to 0.15 V (``build/scratch/tr_g4``, schematic ring, ss, 2.0 V, 85 C). The reference now
   also runs while CY is up, and the sink works through a device on the ring's gate, so it never
   pulls VCTRL below about one threshold.

A PMOS follower could not hold the ceiling
   A PMOS follower from VCTRL, with its gate level-shifted down from the comparison node, needed
   0.75 to 0.8 V of gate drive at ss, within 0.15 V of the ceiling itself, so it gave way above
   30 uA of pull-up and VCTRL oscillated by up to 0.16 V (``build/scratch/f1``, schematic ring). Its
   well on VCTRL would also have doubled the sense node's load in calibration. An NMOS sink replaced
   it.

Slow release after a held boost
   With the sink in deep triode under 100 uA of pull-up, CY stood 0.9 V above the sink's threshold
   and took about 1 us to come down once the pull-up stopped, while VCTRL sat at the sink's lower
   limit and VOUT fell 70 mV (``build/scratch/trd1``, schematic ring, amplifier and trim DAC
   extracted). A sink four times wider keeps CY within about 0.3 V of its threshold. A faster CY,
   with twice the mirror currents or a resistor in series with its capacitor, oscillated with VCTRL
   held through 10 kohm (``build/scratch/g9``, ``g11``, schematic ring). With the wider sink, VOUT
   dips to 0.846 V (tt), 0.823 V (ss) and 0.806 V (ff) after the release in ``top_release``
   (``build/tr_final``, schematic with the core extracted).

Converter benches
-----------------

No DC operating point
   ngspice found no operating point for the whole converter, since VOUT has no DC path while the
   stage switches and the ring has no stable point, and its transient fallback ignores .ic and
   left the bias core off. The converter benches now start with the supplies ramped in 100 ns from
   initial conditions on VOUT, VCTRL, C_c, the soft-start node and the flying capacitors, and
   release HOLD after 1 us. The light-load benches later moved to a real operating point with
   the same nodes held (see "VCTRL ran away at light load").

Time steps collapse in long runs
   With the default tolerances, runs of the whole converter stopped with "timestep too small"
   after 2 to 11 us, each time at a different node (an isolbox diode, VREF, a switch), and
   looser tolerances only moved the failure. Three changes hold the runs to their end: the slew
   boost's tail and output sources, which floated between off devices while BOOST was low, are now
   parked by small switches; the converter bench limits the time step to 0.5 ns with vntol = 1e-5
   and abstol = 1e-11; and the light-load bench, which runs 210 us, integrates by trapezoids with a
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
   50 us long (three periods at 80 kHz from the first edge), and the 5 uA window 150 us, since at
   ff the 5 uA clock runs near 21 kHz and a 100 us window held one whole period only.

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

VCTRL ran away at light load
   In the 5 uA and 20 uA runs VCTRL started to climb about 2 us after HOLD fell and went from 0.41
   V to 0.80 V in about 4.5 us while VOUT was 10 to 20 mV above VREF, then fell back to 0.39 V
   within 0.25 us (5 uA at tt, ``build/bench_diag_ring``). The ring ran ten fast cycles on the way,
   which lifted VOUT to 1.09 V (tt) or 1.17 V (ff), and the stage then stayed idle for 50 to 60 us
   while the load discharged the tank, so the windows read a recovery (1.50 mV/us at 5 uA, tt). The
   excursion came from the start and not from the amplifier. The runs started from ``uic``, so
   every node without an initial condition, the bias core and the amplifier's inner nodes among
   them, started at 0 V, and the excursion was that state settling. The light-load benches now
   start with the supplies at their full value (``powered = 1`` in ``benches/converter_core.inc``)
   and solve a DC operating point with the initial conditions held. ngspice reaches it by gmin
   stepping (ss) or source stepping (tt, ff), and every log prints the initial transient solution
   with no transient fallback. No excursion appears in these runs at any corner. ``gmin`` is 1e-12
   in these decks rather than the core's 1e-10, so that junction shunts add nothing noticeable to
   the controller's current of under 1 uA. VCTRL then starts near its settled level, which the runs
   give as 0.42 V (tt), 0.555 V (ss) and 0.27 V (ff) at 5 uA, and the deck's ``vctrl0`` follows VIN
   through those points. The 20 uA run sets its own ``vctrl0`` the same way, through 0.47 V (tt),
   0.60 V (ss) and 0.33 V (ff). The loop integrates slowly at light load, so a start off that level
   shows through the whole window. Started 15 mV above its level at 5 uA and ff, VCTRL was still
   falling at the end of the run (``build/ll_ff1``), and started 10 mV below it at 20 uA and ff,
   VOUT was still climbing back at 0.16 mV/us (``build/ugf_ff1``), under the row's limit but not
   settled.

Light-load runs stopped at a switching edge
   From the operating point the 20 uA run at tt stopped with "timestep too small" at 40.8 us
   (``build/ugf_tt1``) and the 5 uA run at tt at 56.8 us (``build/ll_tt1``), both naming the
   ``dinner`` diode of S2's isolbox (``xpc1.xia2``, on VOUT), and the 5 uA run at ff at 188 us
   (``build/ll_ff2``) named the same diode of S3's isolbox on a bottom plate (``xpc2.xib3``). Each
   stop fell on a switching edge: a falling CLK1 edge in the 20 uA run, and a packet while CLK1 was
   low, so a CLK2 edge, in the 5 uA run at tt. The time points show what forced it: the 20 uA run
   had entered the falling CLK1 edge with a whole 1 ns step, in which CLK1 fell by 104 mV against
   17 to 57 mV at the eight edges before, and from there Newton failed at every shorter step down
   to 1e-21 s. The step limit sets the step everywhere else (95% of that run's steps sit at it), so
   the stop is decided by how the run enters an edge, and the diode named is where Newton's
   junction limiting last fired. The light-load deck now sets ``trtol`` to 1 (ngspice's default is
   7), so a step that meets an edge is cut back earlier. The largest move of CLK1 in a whole 1 ns
   step of the 20 uA run fell to 33 mV (``build/ugf_tt2``), and every run up to commit d7737a8
   ran to its end. The power stage, its isolbox devices and the kit's model card are unchanged.

   With R_b and the reordered amplifier tracks, the 5 uA run at tt stopped again, at 115.6 us in
   the ``dinner`` diode of S2's second isolbox (``xpc1.xia3``), in CI on a clean clone of
   2e9e420 (``build/signoff/hatchpump/spec/light_load/tt`` of that clone, 60,911 accepted points
   in 20 minutes), while ss and ff ran to their end. The light-load deck's step limit is now
   1.5 ns instead of 2 ns; the 20 uA run sets its own 1 ns and is unchanged. Run alone at tt
   (``build/ll_fix_1.5n``) the 5 uA run reached its end with 145,812 accepted points in 20.3
   minutes of CPU, a controller current of 0.785 uA (0.786 uA at 2 ns on the amplifier of
   67fd3ef in CI) and a drift of 0.025 mV/us. 
   The 1.5 ns runs in CI on a clean clone of 6b73205 give at ss a controller current of 0.555 uA
   against 0.555 uA at 2 ns, mean VOUT 0.8976 V against 0.8976 V and a drift of 0.024 mV/us
   against 0.024 mV/us, in 23.0 against 16.8 minutes of CPU (150,902 against 116,032 accepted
   points); at ff a controller current of 1.362 uA against 1.362 uA at 2 ns, mean VOUT 0.9011 V
   against 0.9011 V and a drift of 0.034 mV/us against 0.034 mV/us, in 21.4 against 14.8 minutes
   of CPU (144,281 against 109,401 accepted points). The drift row's margin is about 0.18 mV/us,
   so a tenth of it is 0.018 mV/us; no
   figure moved by as much, and the change is kept at a cost of 6 to 7 minutes of CPU at ss and ff.

Light-load runs by Gear
   Nearly every step of the 5 uA run sits at the step limit between the packets, so the run's
   points follow the limit: 145,850 at tt in CI on a clean clone of af23895 (1,313 s of CPU),
   and on this machine CI on a clean clone of def2a6c stopped the run at every corner at
   signoff's 30 minutes. By Gear at a 3 ns limit, with trtol = 1 as before, the runs in
   a scratch copy of the checkout (``build/trials/ll_gear3``, beside up to eleven other runs)
   reached their end at every corner, against the trapezoidal runs at 1.5 ns of CI on af23895:

   ======================================  =================  =================  =================
   Figure, trapezoids 1.5 ns / Gear 3 ns   tt                 ss                 ff
   ======================================  =================  =================  =================
   Accepted points                         145,850 / 78,779   151,105 / 86,260   144,255 / 76,395
   Controller current (uA)                 0.6845 / 0.6858    not a row          not a row
   Drift over the window (mV/us)           0.0243 / 0.0243    0.0233 / 0.0233    0.0368 / 0.0366
   fsw (kHz)                               30.5 / 30.6        54.0 / 53.9        not measured
   ======================================  =================  =================  =================

   The controller current moved by 0.0013 uA against a margin of 0.315 uA, and the drifts by
   0.0002 mV/us at most, so the 5 uA deck now runs by Gear at 3 ns; at 5 ns the ss run stopped
   with "timestep too small" 1.84 us in, at the VDDL source (``build/trials/ll_gear5``). The fsw figures before are
   those of "Light-load results".

   The 20 uA run of ``ugf_20u`` shares the deck's body and sets its own limit. By trapezoids at
   1.5 ns it stopped at ss at 24.3 us in ``xpc1.xia3`` (``build/trials/ugf_trap15``), and by
   Gear at 2 ns at tt at 24.2 us, naming VREF (``build/trials/ugf_gear2``). By Gear at 1.5 ns
   (``build/trials/ugf_gear15``, beside up to seven other runs) it ran at every corner, against
   the trapezoidal runs at 1 ns of CI on a clean clone of def2a6c (tt, ff) and the af23895
   record (ss):

   ======================================  =================  =================  =================
   Figure, trapezoids 1 ns / Gear 1.5 ns   tt                 ss                 ff
   ======================================  =================  =================  =================
   Accepted points                         88,519 / 65,758    96,395 / 76,912    86,272 / 62,581
   fsw (kHz)                               119.32 / 119.32    not kept / 219.1   89.635 / 89.635
   Drift over the window (mV/us)           0.1110 / 0.1111    0.0266 / 0.0267    0.0211 / 0.0211
   Mean VOUT (V)                           0.89393 / 0.89393  not kept / 0.8982  0.90027 / 0.90027
   ======================================  =================  =================  =================

   The trial's window ran to 80 us, off the 1.5 ns grid of the record, so the drift above was
   fitted to 79.9995 us by hand; the run now ends at 79.5 us, on the grid. The 20 uA run now
   takes Gear at 1.5 ns.

Light-load results
   The runs below are of the present decks, from the schematic with the ring VCO and trim DAC
   extracted. Every window holds two whole CLK1 periods or more, and VCTRL moves by 3 mV or less
   across it. At ff the 5 uA clock runs near 21.7 kHz (46 us a period), so the 150 us window
   holds two periods and not the four that ``fsw_hz`` needs, and that figure is not printed there.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - Mean VOUT at 5 uA
        - 0.899 V
        - 0.898 V
        - 0.900 V
      * - Drift of VOUT over the 5 uA window
        - 0.018 mV/us
        - 0.015 mV/us
        - 0.039 mV/us
      * - Controller (AVIN) current at 5 uA
        - 0.64 uA
        - 0.43 uA
        - 1.18 uA
      * - VCTRL over the last 20 us at 5 uA
        - 0.422 V
        - 0.556 V
        - 0.265 V
      * - fsw at 5 uA
        - 30.5 kHz
        - 54.0 kHz
        - not measured
      * - Run folder, 5 uA
        - ``build/ll_tt2``
        - ``build/ll_ss2``
        - ``build/ll_ff3``
      * - Mean VOUT at 20 uA
        - 0.894 V
        - 0.899 V
        - 0.900 V
      * - Drift of VOUT over the 20 uA window
        - 0.070 mV/us
        - 0.012 mV/us
        - 0.001 mV/us
      * - fsw at 20 uA
        - 119 kHz
        - 220 kHz
        - 89.3 kHz
      * - Amplifier unity-gain frequency at 20 uA
        - 1.63 kHz
        - 1.61 kHz
        - 1.86 kHz
      * - fsw over unity-gain frequency
        - 73
        - 137
        - 48
      * - Run folder, 20 uA
        - ``build/ugf_tt3``
        - ``build/ugf_ss2``
        - ``build/ugf_ff2``

   The controller current row of the specification is held at tt only, so the 1.18 uA at ff is
   printed and not judged. ``build/ugf_tt2``, the trial of ``trtol = 1`` at 20 uA before the option
   moved into the light-load deck, gave the same figures and time points as ``build/ugf_tt3``
   (8.2 minutes against 9.8 minutes of CPU on the shared machine).

AWAKE held high at 20 uA
   The light-load bench was run at tt for 200 us at 20 uA with AWAKE high from the start
   (``signoff sim signoff/hatchpump.toml light_load --corner tt --at iload=20u --at awake=1
   --at vctrl0=0.47 --at tsettle=50u --at tmeas=150u``, run ``build/aw200_tt2``, schematic with
   the core extracted from the layout of commit d7737a8, 20.9 minutes of CPU, 122,734 accepted
   time points). VOUT stays between 0.889 and 0.909 V from 50 us to 200 us, with a mean of
   0.9001 V and a drift of 0.004 mV/us over 17 whole periods; VCTRL stays between 0.474 and
   0.480 V and the clock runs at 122.5 kHz, so the loop neither drifts nor limit-cycles with the
   amplifier's bias tripled. AVIN draws 6.76 uA, against 0.79 uA at 5 uA with AWAKE low. A first
   run with a 1 ns step limit (``build/aw200_tt``) was just as steady until it stopped with
   "timestep too small" at node VREF at 139 us, so the second run kept the bench's 2 ns limit.
   The run was made at tt only.

Converter runs stopped on the isolbox diode
   With the ring VCO and trim DAC extracted and the sense shifter's footer in place, the 1 mA
   run stopped with "timestep too small" in the p-well diode of S2's isolbox (``xpc1.xia2``,
   ``dinner``) at 0.76 us at tt and 7.4 us at ff, before HOLD had fallen at tt, while the same deck
   on the schematic cells had run to its end. The diode has a 5e5 ohm series resistance and no
   capacitance, so its inner node is held by conductances alone. In 2 us trials of the tt run
   (``build/me_x_*``) ``itl4 = 100`` stopped at the same 0.76 us, and ``gmin = 1e-10`` passed it,
   but the whole run then stopped at 4.4 us. Trapezoidal integration with ``gmin = 1e-10`` ran a
   6 us trial to its end (``build/me_y_trap``), so the converter benches now integrate by
   trapezoids. The light-load deck already did, for the same reason. Against the gear runs of the
   same deck on the schematic cells, CI's 1 mA runs moved mean VOUT by -0.9 mV (tt), -0.5 mV (ss)
   and -1.7 mV (ff), ripple by -0.8, +0.1 and -1.2 mV, and efficiency by +0.2, +0.1 and -0.2
   points. At ff the VOUT and ripple moves exceed a tenth of their margins (1.1 mV and 0.8 mV),
   since that window is still moving at 0.79 mV/us, so the window's own drift is larger than the
   change. The change is kept because gear no longer finishes the runs.

Start VCTRL fitted at the three corners
   The ``converter`` bench started VCTRL from a level fitted at tt, ss and ff in VIN alone. At
   1 mA the loop integrates only about 10 nA into C_c for 30 to 50 mV of error, so a start off
   that level elsewhere in the ranges left the window on the loop's slow return, and a start far
   off could stop ngspice before the first time point. The bench now searches the start. With
   VOUT held at VREF through 1 ohm the amplifier sees no error and VCTRL stays where it starts,
   so a 1.2 us run gives the stage's current at that VCTRL over its whole switching periods. A
   secant on the logarithm of that current finds the VCTRL that carries the load within 1%, in
   eight runs at most, and the bench stops with an error beyond 3%. A VCTRL at which the ring
   makes no whole period in the run is raised by 0.1 V. The run then starts switching
   at that VCTRL with the load on and VOUT free, and its window grows to ten switching periods
   up to a run of 24 us. A lighter load stops the bench with an error that names the
   light-load benches, and ``make sim`` prints it. The fitted level is the search's first guess,
   moved by the load.

Search read S2's start-up drive
   The first search released HOLD 50 ns into each run. Its stage current fell from 0.881 mA to
   0.813 mA as VCTRL rose from 0.688 V to 0.702 V and the ring from 6.17 to 6.60 MHz
   (``build/cv_short``, ``build/cv_short2``), since the whole run lay in the weak S2 drive of
   the first microseconds after HOLD falls. The search and the run now start with HOLD low, so
   the drive's enable sits at its settled level in the operating point. The 1 mA search at tt
   then reads 0.992 mA at the fitted 0.688 V (``build/cv_short3``).

Flying halves started with the wrong charge
   The core starts the top plates at VIN/2 and left the bottom plates to the operating point,
   which put them near 1.4 V. Switching from the first time point, the first packets lifted VOUT
   by about 12 mV in the first microsecond and pulled VCTRL 6 mV down, and the window read the
   return at 0.024 mV/us at tt (``build/cv_tt``, whose figures were lost to a window end kept in
   a vector of the search's plot). The converter deck now starts the bottom plates at 0 V, so
   each half starts near its mean charge, and the drift at tt is 0.005 mV/us
   (``build/cv_tt3``).

Converter at the sign-off corners with the searched start
   The runs below are of the searched start and the weak S2 start-up drive together, schematic
   with the core cells extracted, against the figures of CI on a clean clone of 6b73205. Every
   figure moved by less than a tenth of its row's margin, except the drift at ff, which fell
   from 0.124 to 0.018 mV/us, since the fitted start there was 2.5 mV of VCTRL below the
   searched one.

   ================  ===========================  ===========================  ===========================
   Figure, 1 mA      tt                           ss                           ff
   ================  ===========================  ===========================  ===========================
   vout_mean_v       0.8999 (CI 0.8999)           0.9003 (CI 0.9005)           0.9008 (CI 0.8996)
   ripple_pp_mv      12.96 (CI 12.98)             3.60 (CI 3.67)               21.94 (CI 22.36)
   efficiency_pct    73.75 (CI 73.65)             75.18 (CI 75.35)             68.44 (CI 68.19)
   bottom_min_v      -0.101 (CI -0.102)           -0.067 (CI -0.067)           -0.178 (CI -0.181)
   drift (mV/us)     0.005 (CI 0.003)             0.014 (CI 0.029)             0.018 (CI 0.124)
   fsw_hz            6.22 MHz                     12.2 MHz                     4.56 MHz
   Start VCTRL       0.688 V, first run           0.8435 V, second run         0.5571 V, third run
   Run               ``build/cv_tt3``             ``build/cv_ss``              ``build/cv_ff``
   ================  ===========================  ===========================  ===========================

   ``load_step`` at tt with the weak S2 start-up drive (``build/ls_tt``) gives 16.3 mV of
   settled peak to peak, a band of 0.8832 to 0.8996 V and 0.9711 V after AWAKE falls, as in CI
   (16.3 mV, 0.8832 to 0.8996 V, 0.971 V). Its end is still 1.090 V, the open release row.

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
   ``load_step_end`` row misses and the 0.943 V after AWAKE falls does not count. With the
   repaired amplifier the band is met at tt and ss and the loop limit-cycles at ff (see "Load
   step limit-cycles at ff").

Trim check bench
   ``trim_check`` (``hatchpump/trim_check.py``) runs the amplifier, the trim DAC, the sense shifter
   and nine bit shifters with ``hatchpump_ctrl`` in d_cosim, as the start-up bench wires them, for
   the calibration search. A second ngspice run of the same circuit, with static drivers in place
   of the controller, then searches every code in one nested DC sweep at the RUN bias (CAL and
   BOOST low, HOLD low, VCTRL held at its 1 mA level), for the code whose input offset is
   smallest. Even codes sweep VOUT up and odd codes down, so that each DC point starts from its
   neighbour. The difference from the calibration code is ``trim_error_codes``. The same sweep
   with BOOST high and VCTRL at 0.15 V, where the adaptive device is off, gives
   ``boost_best_code``. The codes are decoded from one swept source. With VCTRL held near the
   sense inverter's trip point the input bridge of SENSE toggled between analog and event
   solutions and aborted the sweep, which is one more reason the DC run has no bridges.

Trim check runs that never exited
   The first bench ran the search and the DC sweeps in one ngspice process, so that one seed gave
   both the same mismatch, and handed the logic nets to static drivers by altering resistors.
   Each analysis after the transient started the Icarus instance again, and in CI on a clean
   clone of 67fd3ef two of the four samples at tt and two at ss printed their last sweep and then
   left ngspice running until the bench's 30-minute limit, a stop at the co-simulation's
   shutdown. Run alone on this machine the same four tt samples exited (``build/tc_tt_ref``), so
   the stop does not come every time. The DC sweeps now run in a second process whose deck holds
   the same subcircuit instances in the same order and no d_cosim instance or bridge. The four
   tt samples of the split bench (``build/tc_tt``, ``--samples 4 --seed 1``) give offsets within
   0.004 uV of the one-process run at every code of both sweeps, so the seed draws the same
   mismatch in both processes, and the same codes (calibration 9 to 15, best 12 to 17,
   ``trim_error_codes`` 2 to 3). Each search process ran one transient and exited; whether a
   search alone can still stop at its shutdown is shown only by the runs made since. In CI on a
   clean clone of 2e9e420 all twelve search processes exited, and the DC sweep of the codes
   stopped with "timestep too small" at node VREF in three of the four ss samples (at code 23 in
   sample 1), after ngspice had fallen back to a transient operating point at several codes. The
   split deck holds HOLD low, where the one-process deck left it to the controller; whether that
   or the amplifier's new wiring makes the ss sweep harder was not looked into.

Controller not found from a path with capitals
   In the CI runs of this machine on clean clones in ``/tmp/ci.K4xO`` (b89eca4) and
   ``/tmp/ci2.WnYp`` (def2a6c), 11 of the 12 search runs ended with no figure, since the measure
   ``trip_v`` (VCTRL where PRE falls) was out of interval. ngspice lowers the case of a path in
   ``sim_args``, so Icarus could not open ``/tmp/ci2.wnyp/build/rtl/hatchpump_ctrl.vvp``
   ("Unable to open input file"), every controller output stayed low and PRE never fell; tt
   sample 2 sat in ngspice until the bench's limit. The start-up bench had met the same case
   and names a link beside its deck. The search deck now does the same (``link_controller`` in
   ``hatchpump/trim_check.py``, which the start-up benches share). The CI runs on record gave a
   figure in every sample, so their checkout paths had no capitals.

Code sweeps at 0.5 mV
   With the controller found again, a sample of the trim check took 3.5 minutes for the search
   and 5.7 for the DC sweeps of the 32 codes at 0.25 mV steps (``build/tc_link_tt``, tt sample 1,
   beside up to seven other runs). The crossing of each code is interpolated on a current that
   is close to linear within a step, as in ``amp_trim``. The same sweeps at 0.5 mV steps
   (``build/trials/tc_step05``) took 3.1 minutes and gave every code's offset within 0.0004 mV of
   the 0.25 mV sweeps, in both the RUN and the BOOST sweep, with the same best codes (14 and 14),
   so the sweeps now take 0.5 mV steps.

Code sweeps within 10 mV
   A code moves the offset by about 1.1 mV, and in the CI run on a clean clone of 8cf4126 the
   codes spanned -18.5 to +21 mV while the best code of every sample lay within 0.56 mV of zero
   (``/tmp/ci4``, this machine). The sweeps therefore run from -10 to +10 mV: a code whose
   offset lies outside has none, and the best code, whose offset lies within half a code of
   zero, is always inside. The four ss samples (``build/trials/tc_w10_ss``) give the same
   calibration, best and BOOST codes and the same offsets to 0.0001 mV as the +/-60 mV sweeps of
   that CI run, and their DC runs take 113 to 120 s of CPU against 251 to 269 s.

Calibration search ends at one code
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
   amplifier and the sense path. These runs read the controller's inputs through bridges with two
   thresholds, which clocked the controller twice an edge (see "Controller ran at twice the clock
   rate"), so each search step lasted half its intended time. The bench now reads them at one
   threshold. The causes found since are given below. The calibration-state sweep was dropped
   from the bench, because its stops (now reported as "timestep too small") void the whole run.

Precharge switch kicked VCTRL
   The precharge switch XNP of the sense shifter dumped its channel charge onto VCTRL when PRE_H
   fell. On 50 fF it moved the released node by -9.8 mV (tt), -13.1 mV (ss) and -12.1 mV (ff)
   (block deck of a bit shifter driving the sense shifter, nominal devices, runs
   ``build/kick/tt_0``, ``ss_0``, ``ff_0``), and by about -10 mV in the trim check
   (``build/base_tt``), a third of what one code moves VCTRL in a decision. A shorted dummy of
   0.6 times XNP now takes the charge back on the inverse edge, from an inverter on HOLD_H. With
   the sense inverter still on VDDL the kick fell to -0.49, -1.02 and -0.07 mV
   (``build/kick/tt_final``, ``ss_final``, ``ff_final``) and ``sense_idle`` stayed at 0.143,
   0.005 and 9.7 nA (``build/sense_tt``, ``sense_ss``, ``sense_ff``). The figures of the present
   comparator are under "Precharge too weak at ss".

Search started before the bias settled
   The first precharge began 0.95 us after rst_n. With rst_n held until 40 us (nominal devices,
   tt, ``build/diag_late``), the cascode mirror's gate NG was still at 0.09 V 3 us after the
   supply ramp started and reached 0.55 V only at 5 us, while the bias line and the core moved by
   up to 40 mV and then crept by about 25 mV more with a time constant near 2 us. NG carries about
   1 pF of gates and is charged by one quarter of the line current. In the first design
   (``build/base_tt``) VCTRL rose by 0.76 V/us after the first two precharges, bits 4 and 3 were
   kept, and the search ended at 24 against a best code of 16. A wait of 12 cycles (3 us) was
   enough at tt but not at ss, where NG reached its level about 5 us after rst_n and VCTRL still
   rose by 0.66 to 0.75 V/us after the first precharge (``build/trim_ss_c``, samples 10001 and
   10002). The controller now waits 20 cycles (5 us). A kick of the bias line from the core's
   start-up node was tried at ss (``build/diag_ss2_kick_t12``, sample 10002 with a 3 us wait) and
   left out: the line then approached its level from below as slowly, and the search ended at 23
   against 7.

Open trim bits kept feeding TRIMP
   A trim bit opened its source switch and left the sources of its units floating near VIN. The
   units went on feeding TRIMP with a current that decayed roughly as 1/t, since each unit is
   86 um long and deep in weak inversion, so a bit that had just opened still acted as partly
   on. In a nominal tt run with a 5 us wait (``build/diag_w20``) VCTRL fell at every code below
   16 and fell more slowly the lower the code, so the search ran down to 00000, while the DC
   output current of the calibration state grows by about 1.2 nA for each code below 16
   (``build/base_tt``). An NMOS now pulls each bit's sources to ground while the bit is open, and
   is drawn under its switch. With it the decisions follow the code, with 74, 34, 15 and 7 mV/us
   of rise at codes 8, 12, 14 and 15, and the search ends at 15 against 16 (nominal tt, trim DAC
   from the schematic, ``build/diag_v2_t12_3_6_7``). The cell still signs off (DRC clean, LVS
   match, 4975 um2, 369 fF of wiring, mid-scale step error -0.14 to 0.07 steps over 8 samples a
   corner, ``build/trim_dac_pulldown``). One nominal tt run with the pull-downs and the old 1 us
   wait stopped with "timestep too small" at a bit change (``build/diag_v2_t4_3_6_7``).

Precharge lasted one cycle
   Each bit change moves the bias line by about 8 mV, which settles over about 0.5 us at tt
   (``build/diag_w20``). The search now precharges for three cycles and latches after 6 cycles
   for bits 4 and 3 and 7 for bits 2 to 0, so each decision has 3 or 4 cycles. The one-cycle
   precharge was not rerun with the pull-downs, so its share of the improvement is not known.
   With the 5 us wait, calibration now ends 13.3 us after rst_n instead of 7.5 us, which leaves
   11.7 us of the start-up row's 25 us for park, ramp and settling. The start-up bench was not
   rerun.

DC search stopped with "timestep too small"
   Each code's sweep of VOUT started again at -60 mV after the previous code had ended at
   +60 mV, and five samples stopped there. Even codes now sweep up and odd codes down. The code
   and BOOST sweeps completed in every run below.

Calibration code against the best RUN code (open)
   The mismatch runs (``--samples 4 --seed 1``, trim DAC extracted, the rest schematic)
   give ``trim_error_codes`` in sample order 10001 to 10004:

   ============================================ ============ ============ ============
   Design                                       tt           ss           ff
   ============================================ ============ ============ ============
   Pull-downs, inverter on VDDL, 3 us wait      0, 3, 2, 2   7, 17, 5, 5  1, 2, 1, 2
   Comparator on HOLD_H, 3 us wait              1, 3, 1, 2   0, 9, 2, 5   not run
   Comparator on HOLD_H, 5 us wait              1, 3, 1, 2   0, 3, 2, 2   1, 3, 1, 2
   ============================================ ============ ============ ============

   The runs are ``build/trim_tt_b``, ``trim_ss_b`` and ``trim_ff_b``, then ``build/trim_tt_c``
   and ``trim_ss_c``, then ``build/trim_tt_d``, ``trim_ss_d`` and ``trim_ff_d``. The best RUN
   codes are 21, 7, 23 and 11 at tt and ss and 20, 7, 23 and 11 at ff. At tt the decisions now
   follow the code in every sample. Sample 10004 moves VCTRL by +12, +6.6, -3.7 and -20 mV/us at
   codes 8, 9, 10 and 12 (``build/trim_tt_b``), so the search lands between 9 and 10, where the
   calibration state balances, while the best code at the RUN bias is 11. Over the four samples
   the balance of the calibration state (inputs shorted, BOOST high, VCTRL at the sense trip
   point) lies 0 to about 2.5 codes from the best RUN code, in either direction, and this is what the
   row still misses at tt. With the 5 us wait and the comparator on HOLD_H the same holds at ss
   and ff. In the samples of ``build/trim_tt_d``, ``trim_ss_d`` and ``trim_ff_d`` VCTRL moves
   faster the further the code is from one balance point, and the search ends within half a code
   of it. The exception is ff sample 10001, where code 19 fell by 24 mV/us and code 20 by only
   3.1 mV/us, which was not looked into (it still ends within one code). The misses are the
   distance from that balance to the best RUN code, which belongs to the amplifier's bias
   dependence (BOOST, CAL and the VCTRL level differ between the two states) and is left open. The comparator's trip point is
   0.91 to 1.06 V, against 0.55 to 0.66 V before, and at ff sample 10002 the balance moved from
   just above code 5 to just below it (``build/trim_ff_b`` against ``build/trim_ff_d``).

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
        - 210 us
        - 2 ns
        - 110,959
        - 2,662
        - 9.5 min
        - ``build/ll_tt2``
      * - ``light_load``
        - ss
        - 210 us
        - 2 ns
        - 116,060
        - 5,150
        - 11.1 min
        - ``build/ll_ss2``
      * - ``light_load``
        - ff
        - 210 us
        - 2 ns
        - 109,394
        - 2,030
        - 9.4 min
        - ``build/ll_ff3``
      * - ``light_load`` (trtol = 7)
        - tt
        - 160 us
        - 2 ns
        - 29,142
        - 347
        - stopped with "timestep too small" at 56.8 us (5.4 min)
        - ``build/ll_tt1``
      * - ``ugf_20u``
        - tt
        - 80 us
        - 1 ns
        - 88,462
        - 3,716
        - 9.8 min
        - ``build/ugf_tt3``
      * - ``ugf_20u``
        - ss
        - 80 us
        - 1 ns
        - 96,368
        - 7,583
        - 11.9 min
        - ``build/ugf_ss2``
      * - ``ugf_20u``
        - ff
        - 80 us
        - 1 ns
        - 86,094
        - 2,850
        - 9.3 min
        - ``build/ugf_ff2``
      * - ``ugf_20u`` (trtol = 7)
        - tt
        - 80 us
        - 1 ns
        - 42,854
        - 983
        - stopped with "timestep too small" at 40.8 us (7.3 min)
        - ``build/ugf_tt1``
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
   points). A quarter of all attempted steps are rejected. In the 5 uA runs 90 to 96% of the steps
   sit at the 2 ns limit, and in the 20 uA runs 82 to 93% at the 1 ns limit, so their time follows
   the limit and the deck length. With ``trtol = 1`` each CLK1 edge, counting the CLK2 edges
   between, takes 224 to 243 steps, against 116 and 117 in the stopped runs with the default.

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
   0.5 ns limit. With the repaired amplifier the converter and load-step benches later moved to
   reltol = 3e-4 (see "Steps spent at the phase-driver edges").

   The start-up deck at tt was timed the same way on the repaired amplifier. Its run to 26.5 us
   (``build/me_diag2``, controller still clocked twice an edge) accepted 63,176 time points and
   rejected 14,689 in 9.8 minutes, and the time points were spread at about 1,200 per
   microsecond wherever the ring was stopped, set by the 1 ns limit, and at 27,800 in the
   microsecond of the first boost burst. A 5 ns step limit on the same deck
   (``build/me_diag7``) reached 36 us with 121,429 accepted points in the same 25 minutes as the
   1 ns deck (``build/me_diag6``) took to reach 34 us with 91,354, while the loop relaxed, so the
   limit stays at 1 ns and the time goes to the bursts, not to the quiet spans.

Run times with the repaired amplifier
   These runs shared the machine's eight cores with 8 to 14 other simulations, so the CPU times
   are what such a load gives. The light-load and 20 uA runs are slower here than in the
   light-load entries above, which ran on a less loaded machine. A trim check sample
   took 1.5 to 1.9 minutes at tt (``build/tc1_tt``).

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corner
        - Simulated
        - Step limit and tolerance
        - Accepted
        - Rejected
        - CPU
        - Run folder
      * - converter
        - tt
        - 16 us
        - 0.5 ns, reltol 3e-4, KLU
        - 54,137
        - 11,622
        - 8.6 min
        - ``build/c6_conv_tt``
      * - converter
        - ss
        - 16 us
        - 0.5 ns, reltol 3e-4, KLU
        - 74,500
        - 21,657
        - 13.2 min
        - ``build/c6_conv_ss``
      * - converter
        - ff
        - 16 us
        - 0.5 ns, reltol 3e-4, KLU
        - 48,297
        - 9,158
        - 7.1 min
        - ``build/c6_conv_ff``
      * - load_step
        - tt
        - 18.3 us
        - 0.5 ns, reltol 1e-4
        - 70,479
        - 17,015
        - 17.7 min
        - ``build/l1_step_tt``
      * - load_step
        - ss
        - 18.3 us
        - 0.5 ns, reltol 1e-4
        - n/a
        - n/a
        - stopped at the 30-minute bench limit
        - ``build/l1_step_ss``
      * - load_step
        - ff
        - 18.3 us
        - 0.5 ns, reltol 1e-4
        - 63,082
        - 15,010
        - 20.2 min
        - ``build/l1_step_ff``
      * - light_load
        - tt
        - 210 us
        - 2 ns
        - 110,952
        - 2,659
        - 20.1 min
        - ``build/ll_tt``
      * - light_load
        - ss
        - 210 us
        - 2 ns
        - 116,034
        - 5,127
        - 21.7 min
        - ``build/ll_ss``
      * - light_load
        - ff
        - 210 us
        - 2 ns
        - 109,405
        - 2,035
        - 20.3 min
        - ``build/ll_ff``
      * - ugf_20u
        - tt
        - 80 us
        - 1 ns
        - 88,461
        - 3,708
        - 18.3 min
        - ``build/ug_tt``
      * - ugf_20u
        - ss
        - 80 us
        - 1 ns
        - 96,109
        - 7,474
        - 21.1 min
        - ``build/ug_ss``
      * - ugf_20u
        - ff
        - 80 us
        - 1 ns
        - 86,323
        - 2,905
        - 17.3 min
        - ``build/ug_ff``
      * - startup (to 47 us)
        - tt
        - 47 us
        - 1 ns, gear
        - 161,730
        - 52,342
        - 39.6 min
        - ``build/st4_diag``

Run times with the amplifier extracted
   These runs simulate the error amplifier from its extracted netlist, and shared the machine's
   eight cores with four to seven other simulations. The converter's figures are those of the
   schematic within 0.1 points of efficiency and 0.1 mV of ripple. The extracted load step at tt
   takes more steps than the schematic one (66,068 against 55,852 accepted), since it
   limit-cycles after the step to 1 mA. With R_b the step settles, and the load step at tt takes
   52,579 accepted steps (55,852 on the schematic) and 8.9 minutes; its runs shared the
   machine with up to seven others as well.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corner
        - Simulated
        - Step limit and tolerance
        - Accepted
        - Rejected
        - CPU
        - Run folder
      * - converter
        - tt
        - 16 us
        - 0.5 ns, reltol 3e-4, KLU
        - 54,140
        - 11,669
        - 11.6 min
        - ``build/x1_conv_tt``
      * - converter
        - ss
        - 16 us
        - 0.5 ns, reltol 3e-4, KLU
        - 74,632
        - 21,633
        - 23.1 min
        - ``build/x5_converter_ss``
      * - converter
        - ff
        - 16 us
        - 0.5 ns, reltol 3e-4, KLU
        - 48,312
        - 9,126
        - 13.4 min
        - ``build/x5_converter_ff``
      * - converter, 6 us settle
        - tt
        - 10 us
        - 0.5 ns, reltol 3e-4, KLU
        - 34,776
        - 7,758
        - 8.8 min
        - ``build/cs6_conv_tt``
      * - converter, 6 us settle
        - ss
        - 10 us
        - 0.5 ns, reltol 3e-4, KLU
        - 48,418
        - 14,221
        - 15.0 min
        - ``build/cs6_conv_ss``
      * - converter, 6 us settle
        - ff
        - 10 us
        - 0.5 ns, reltol 3e-4, KLU
        - 30,823
        - 5,921
        - 9.2 min
        - ``build/cs6_conv_ff``
      * - load_step
        - tt
        - 18.3 us
        - 0.5 ns, reltol 3e-4, KLU
        - 66,068
        - 14,949
        - 15.2 min
        - ``build/x1_step_tt``
      * - load_step, schematic core
        - tt
        - 18.3 us
        - 0.5 ns, reltol 3e-4, KLU
        - 55,852
        - 9,874
        - 8.4 min
        - ``build/x3_step_tt_sch``
      * - load_step
        - ff
        - 7.8 us
        - 0.5 ns, reltol 3e-4, KLU
        - 22,413
        - 3,798
        - stopped with "timestep too small" (8.8 min)
        - ``build/x1_step_ff``
      * - load_step
        - ff
        - 18.3 us
        - 0.5 ns, reltol 1e-4, KLU
        - 63,473
        - 15,279
        - 12.6 min
        - ``build/x2_step_ff_diag``
      * - load_step, with R_b
        - tt
        - 18.3 us
        - 0.5 ns, reltol 3e-4, KLU
        - 52,579
        - 8,318
        - 8.9 min
        - ``build/v6a_step_tt``
      * - load_step, with R_b
        - ss
        - 18.3 us
        - 0.5 ns, reltol 3e-4, KLU
        - 64,212
        - 13,993
        - 12.4 min
        - ``build/v6a_step_ss``
      * - load_step, with R_b
        - ff
        - 18.3 us
        - 0.5 ns, reltol 3e-4, KLU
        - 48,854
        - 6,861
        - 7.7 min
        - ``build/v6a_step_ff``
      * - load_step, with R_b
        - ff
        - 18.3 us
        - 0.5 ns, reltol 1e-4, KLU
        - 57,495
        - 11,724
        - 9.8 min
        - ``build/v6ar_step_ff``
      * - light_load
        - ff
        - 210 us
        - 2 ns, trtol 1
        - 109,402
        - 2,037
        - 17.8 min
        - ``build/x5_light_load_ff``
      * - ugf_20u, converter run
        - tt
        - 80 us
        - 1 ns, trtol 1
        - 88,447
        - 3,672
        - 16.4 min
        - ``build/x5_ugf_20u_tt``

Run times in CI on af23895
   The transient runs of CI on a clean clone of af23895, on eight cores with every bench in
   parallel, read from each run's ngspice log (accepted and rejected time points and transient
   CPU time of the judged run; the converter's start search is not counted). All are schematic
   with the error amplifier, ring VCO and trim DAC extracted, at nominal devices. ``bias_start``
   took 5.3 to 5.5 s at each corner, and ``amp_slew`` about a minute at ss in this session's own run
   (``build/c7_amp_ss``). The start-up runs at ss
   have no line, since none ran to its end (see "Start-up runs in CI").

   ========================  ======  ==========  ==========  ==========
   Bench                     Corner  Accepted    Rejected    CPU (s)
   ========================  ======  ==========  ==========  ==========
   converter                 tt      34,776      7,758       507
   converter                 ss      48,418      14,221      839
   converter                 ff      30,823      5,921       417
   light_load                tt      145,850     2,597       1,313
   light_load                ss      151,105     5,211       1,417
   light_load                ff      144,255     1,895       1,235
   ugf_20u, converter run    tt      88,517      3,810       808
   ugf_20u, converter run    ss      96,395      7,657       1,012
   ugf_20u, converter run    ff      86,270      2,749       794
   load_step                 tt      52,452      8,133       682
   load_step                 ss      64,377      13,828      970
   load_step                 ff      49,024      6,787       626
   startup, start-up deck    tt      51,484      7,824       520
   startup, 1 mA run         tt      15,726      3,493       242
   startup, start-up deck    ff      46,375      5,432       417
   startup, 1 mA run         ff      13,884      2,685       201
   ========================  ======  ==========  ==========  ==========

Run times in CI on b89eca4
   The CI run on a clean clone of b89eca4, with the ring's ceiling, ran on a slower machine, on
   eight cores with every bench in parallel and up to three other runs beside it for its first
   80 minutes. Read from each run's ngspice log as above; schematic with the core extracted. The
   converter at ss, light_load at tt, ugf_20u at every corner and most start-up runs reached their
   limits there, so they have no line. The counts of the runs that ended match those of af23895
   within 0.5%, so the ceiling adds no time points; the CPU is 2.2 to 2.8 times as long. The
   ``startup_load`` line is the crossing run ``build/sl_g10_08``, alone beside three others.

   ========================  =================  ==========  ==========  ==========
   Bench                     Corner             Accepted    Rejected    CPU (s)
   ========================  =================  ==========  ==========  ==========
   converter                 tt                 34,786      7,805       1,437
   converter                 ff                 30,802      5,908       1,164
   load_step                 tt                 52,671      8,314       1,290
   load_step                 ff                 49,058      6,921       1,123
   top_release               tt, 2.0 V, 85 C    37,098      11,805      1,465
   top_release               ss, 2.0 V, 85 C    35,768      11,438      1,265
   top_release               ff, 2.0 V, 85 C    35,188      11,129      1,232
   startup_load              ss_low_hot         157,662     67,229      6,012
   ========================  =================  ==========  ==========  ==========

Run times in CI on 8997a58
   The CI run on a clean clone of 8997a58 (``/tmp/tmp.JErPP8lwuI``, about 3,350 s) used eight
   2.45 GHz cores with every bench in parallel, the cells' own configurations after it. The
   figures are read from each run's ngspice log, and every run is schematic with the core
   extracted. A start-up mismatch sample ends where HOLD falls, and its line adds its 1 mA run.
   The ss start-up runs have no line, since the nominal run and samples 1 to 3 stopped at VREF,
   as did tt samples 1 and 3 (see "Calibration stopped at VREF"). Every run took the same time
   steps as in CI on e3918a0, and 0.60 to 0.83 times its CPU, on a machine of the same kind.

   ==========================  ======  ==========  ==========  ==========
   Bench                       Corner  Accepted    Rejected    CPU (s)
   ==========================  ======  ==========  ==========  ==========
   converter                   tt      34,786      7,805       638
   converter                   ss      48,664      14,168      1,238
   converter                   ff      30,802      5,908       564
   light_load                  tt      78,779      3,861       1,134
   light_load                  ss      86,260      7,345       1,214
   light_load                  ff      76,395      2,679       974
   ugf_20u, converter run      tt      65,425      5,670       1,100
   ugf_20u, converter run      ss      76,579      10,585      1,416
   ugf_20u, converter run      ff      61,937      3,892       1,020
   load_step                   tt      52,671      8,314       864
   load_step                   ss      64,166      13,825      1,157
   load_step                   ff      49,058      6,921       733
   top_release, 2.0 V, 85 C    tt      37,098      11,805      785
   top_release, 2.0 V, 85 C    ss      35,768      11,438      755
   top_release, 2.0 V, 85 C    ff      35,188      11,129      698
   startup, start-up deck      tt      59,543      10,332      1,002
   startup, 1 mA run           tt      11,539      1,688       210
   startup, start-up deck      ff      54,293      7,488       873
   startup, 1 mA run           ff      10,808      1,100       180
   startup, sample 2           tt      30,665      2,853       422
   startup, sample 4           ss      33,584      4,444       546
   startup, sample 1           ff      29,805      2,301       409
   ==========================  ======  ==========  ==========  ==========

CI past its time on a slower machine
   CI on 9f7d026 did not end within its 7,200 s. On this machine (eight 2.0 GHz cores) the CI
   run on a clean clone of def2a6c spent 5,836 s in the converter's spec check alone, and the
   fault check then reran the model for 22 minutes. Its runs took 1.5 to 2.8 times the CPU of
   the af23895 record, and six kinds of run reached signoff's 30-minute limit: the converter at
   ss, the 5 uA runs at every corner, the 20 uA run at ss and every start-up run that went on
   past the calibration. Four things made it longer than it needed to be:

   - signoff starts runs in the order of the rows that ask for them, the locked rows first. The
     5 uA runs at ss and ff and the load steps, which only the project's own rows ask for, came
     65 minutes into the check, behind the short block benches.
   - A start-up run that stopped in the calibration began again from 0 and spent the rest of its
     limit on nothing (see "Start-up deck began again from 0 after a stop").
   - Every mismatch sample ran the 17 us of soft start and settling that only the nominal run is
     judged on (see "Mismatch samples end where HOLD falls").
   - The model ran its block runs one after another (see "Block runs one after another"), and
     the fault check reran it at three corners on two cores for the planted bit-shifter fault.

   The project's rows that ask for the longest runs now come first among its own, the benches
   whose runs take longest on this machine stop a run at 60 minutes (the start-up bench at 50)
   rather than 30, so that each run ends by its own simulated time, and the 5 uA deck runs by
   Gear at a 3 ns limit (see "Light-load runs by Gear"). The planted bit-shifter fault is caught
   by the bit shifter's own idle-current row, a DC run of seconds (see "Bit shifter idle
   current"), and the trim check sweeps its codes at 0.5 mV steps (see "Code sweeps at 0.5 mV").
   The three cells' own configurations run beside the converter's in ``.ci/run``.

   CI on a clean clone of 8cf4126 ran on this machine, now eight 2.45 GHz AMD EPYC cores
   (``/tmp/ci4``, empty HOME), in 3,541 s, with 3,518 s in the converter's spec check. Its runs
   took about 416 minutes of CPU, so the eight workers were busy for all but the last few
   minutes. The longest runs were the converter at ss (21 minutes), the load step at ss (22), the
   5 uA and 20 uA runs at ss (20 each) and the nominal start-up at tt (18). A start-up mismatch
   sample that ran through took 60 s to reset's release, 134 s of calibration and 183 s at 1 mA,
   about half the CPU of the same sample on the 2.0 GHz cores. The trim check's twelve samples
   came last and their ss samples, 9 to 10 minutes each, ended the check. Their DC sweeps now
   span +/-10 mV (see "Code sweeps within 10 mV"), and the trim check's row follows the
   top-of-range release, ahead of the short block benches.

Steps spent at the phase-driver edges
   With the repaired amplifier the 1 mA run at tt accepted 70,074 time points and rejected
   19,134 in 12.7 minutes of CPU (``build/c1_conv_tt``, schematic with the ring VCO and trim DAC
   extracted). 40% of the steps sat at the 0.5 ns limit, and the rest went to the clock edges,
   110 for each CLK1 edge with those of the CLK2 edge between. A 4 us run of the same deck with
   every node saved (``build/trials/d0_base_all``) shows where they go. Each of the four edges of
   a period took about 100 steps within 5 ns, and between the edges the steps sat at the limit.
   At each of the 5,395 steps below the limit from 2 to 4 us, the node with the largest
   truncation error, estimated from the third difference of its voltage, was taken as the one
   that set the step. It was a phase driver's own node (the clock buffer, the four dead-time
   inverters, the S2 delay) at 74% of them, a switch gate at 16%, CLK1 or CLK2 at 4%, a clock
   shifter's node at 3% and a power cell's plate at 2.5%. The ring VCO set 9 steps. An edge
   passes through about ten driver stages one after another, and each stage is resolved to the
   bench's reltol. The CPU time follows the Newton iterations, at about 2.5 ms each, so a step
   at an edge costs more than a step at the limit.

   The trials below changed one setting at a time, first on 4 us runs from the bench's start
   and then on the whole 16 us run. The short runs end in the start-up, so their figures only
   compare trajectories. Each run is judged against the run without the change at the same
   corner, and a change is kept where VOUT mean, ripple, efficiency, fsw and the lowest bottom
   plate each move by less than a tenth of their margin to the specification's limits. At tt
   these tenths are 2.3 mV, 1.6 mV, 1.35 points and 20 mV. The specification sets no limit on fsw
   at 1 mA, so fsw is held to 1%. All runs are schematic with the ring VCO and trim DAC extracted.

   .. list-table::
      :header-rows: 1

      * - Change
        - Corner, length
        - Accepted
        - Rejected
        - Iterations
        - CPU
        - Figures or outcome
        - Run folder
      * - none (reltol = 1e-4, 0.5 ns)
        - tt, 4 us
        - 14,523
        - 3,326
        - 59,541
        - 148 s
        - reference of the short runs
        - ``build/trials/d0_base_all``
      * - reltol = 1e-3
        - tt, 4 us
        - 9,385
        - 911
        - 34,252
        - 87 s
        - VOUT +1.1 mV, ripple -0.7 mV, efficiency -0.06 points
        - ``build/trials/r3``
      * - trtol = 35
        - tt, 4 us
        - 10,642
        - 1,574
        - 42,221
        - 102 s
        - VOUT -0.1 mV, ripple 0.0 mV, efficiency -0.04 points
        - ``build/trials/tr35``
      * - trtol = 70
        - tt, 4 us
        - 9,388
        - 935
        - 36,852
        - 99 s
        - VOUT +0.06 mV, ripple -0.05 mV, efficiency -0.07 points
        - ``build/trials/tr70``
      * - reltol = 1e-3, KLU
        - tt, 4 us
        - 9,391
        - 941
        - 34,485
        - 74 s
        - within 0.2 mV and 0.02 points of reltol = 1e-3 alone
        - ``build/trials/r3_klu``
      * - trtol = 70, 2 ns
        - tt, 4 us
        - n/a
        - n/a
        - n/a
        - n/a
        - stopped with "timestep too small" at 2.69 us in ``xpc1.xia2`` (``dinner``)
        - ``build/trials/tr70_2n``
      * - reltol = 1e-3, 2 ns
        - tt, 4 us
        - n/a
        - n/a
        - n/a
        - n/a
        - stopped with "timestep too small" at 3.32 us in ``xpc1.xia2`` (``dinrevl``)
        - ``build/trials/d_r3_2n_all``
      * - reltol = 1e-3, 2 ns, xmu = 0.45
        - tt, 4 us
        - 2,635
        - 363
        - 16,100
        - 38 s
        - efficiency -25.7% and bottom plate -0.466 V, against 58.0% and -0.162 V
        - ``build/trials/d_r3_2n_xmu``
      * - none
        - tt, 16 us
        - 70,074
        - 19,134
        - 305,200
        - 763 s
        - VOUT 902.52 mV, ripple 13.64 mV, efficiency 73.53%, fsw 6.304 MHz, bottom plate
          -100.8 mV, drift 0.238 mV/us
        - ``build/c1_conv_tt``
      * - reltol = 1e-3
        - tt, 16 us
        - 40,036
        - 5,351
        - 162,753
        - 404 s
        - VOUT +0.04 mV, ripple -0.13 mV, efficiency -0.15 points, fsw -0.01%, bottom plate
          -0.3 mV
        - ``build/trials/f_r3``
      * - trtol = 70
        - tt, 16 us
        - 40,032
        - 5,333
        - 172,401
        - 443 s
        - VOUT 0.0 mV, ripple -0.08 mV, efficiency -0.08 points, fsw -0.03%, bottom plate
          -0.6 mV
        - ``build/trials/f_tr70``
      * - trtol = 35
        - tt, 16 us
        - 47,129
        - 8,534
        - 200,624
        - 518 s
        - VOUT 0.0 mV, ripple -0.06 mV, efficiency -0.03 points, fsw -0.01%, bottom plate 0.0 mV
        - ``build/trials/f_tr35``
      * - reltol = 1e-3, 1 ns
        - tt, 16 us
        - n/a
        - n/a
        - n/a
        - n/a
        - stopped with "timestep too small" at 15.67 us in ``xpc1.xia2`` (``dinner``) after
          654 s and 270,196 iterations
        - ``build/trials/f_r3_1n``
      * - reltol = 1e-3, KLU
        - tt, 16 us
        - 40,180
        - 5,495
        - 163,472
        - 371 s
        - VOUT +0.05 mV, ripple -0.05 mV, efficiency -0.14 points, fsw +0.01%, bottom plate
          -0.3 mV
        - ``build/trials/f_r3k``
      * - reltol = 3e-4, KLU
        - tt, 16 us
        - 53,608
        - 11,371
        - 223,813
        - 647 s
        - VOUT 0.0 mV, ripple -0.02 mV, efficiency -0.02 points, fsw 0.00%, bottom plate
          -0.07 mV, drift 0.236 mV/us
        - ``build/trials/f_r34k``
      * - none
        - ss, 16 us
        - 90,775
        - 28,772
        - 417,039
        - 1,069 s
        - VOUT 892.68 mV, ripple 6.47 mV, efficiency 75.60%, fsw 11.021 MHz, bottom plate
          -67.1 mV on all four plates, drift 0.591 mV/us
        - ``build/c1_conv_ss``
      * - reltol = 1e-3, KLU
        - ss, 16 us
        - 43,670
        - 7,771
        - 202,388
        - 453 s
        - VOUT +0.03 mV, ripple -0.04 mV, efficiency -0.07 points, fsw +0.01%, bottom plate
          -22.8 mV (the four plates -71 to -90 mV)
        - ``build/trials/f_r3k_ss``
      * - trtol = 70, KLU
        - ss, 16 us
        - 44,062
        - 8,098
        - 218,796
        - 475 s
        - bottom plate -24.4 mV (the four plates -71 to -91 mV), VOUT, ripple and efficiency
          within 0.05 mV or points, fsw -0.02%
        - ``build/trials/f_tr70k_ss``
      * - reltol = 3e-4, KLU
        - ss, 16 us
        - 64,662
        - 16,570
        - 293,449
        - 736 s
        - VOUT +0.01 mV, ripple 0.00 mV, efficiency -0.04 points, fsw +0.01%, bottom plate
          +0.2 mV
        - ``build/trials/f_r34k_ss``
      * - none
        - ff, 16 us
        - n/a
        - n/a
        - n/a
        - n/a
        - stopped with "timestep too small" at 14.12 us in ``xpc1.xia2`` (``dinner``) after
          1,117 s, 53,545 accepted and 455,566 iterations
        - ``build/c1_conv_ff``
      * - reltol = 1e-3, KLU
        - ff, 16 us
        - 38,389
        - 3,965
        - 140,320
        - 302 s
        - VOUT 910.77 mV, ripple 24.27 mV, efficiency 68.46%, fsw 4.720 MHz, bottom plate
          -175.9 mV
        - ``build/trials/f_r3k_ff``
      * - reltol = 3e-4, KLU
        - ff, 16 us
        - 49,055
        - 9,730
        - 196,065
        - 542 s
        - VOUT 910.66 mV, ripple 24.40 mV, efficiency 68.61%, fsw 4.719 MHz, bottom plate
          -175.4 mV, drift 0.928 mV/us
        - ``build/trials/f_r34k_ff``
      * - none
        - ``load_step``, tt, 18.3 us
        - 70,685
        - 17,107
        - 286,210
        - 829 s
        - settled ripple 22.52 mV, band 0.8925 to 0.9150 V, lowest VOUT with AWAKE low
          0.9786 V, undershoot 197.4 mV
        - ``build/trials/ls_base``
      * - reltol = 1e-3, KLU
        - ``load_step``, tt, 18.3 us
        - 43,632
        - 4,620
        - 157,366
        - 374 s
        - settled ripple -1.55 mV, band maximum -2.7 mV, against tenths of 0.75 and 1.0 mV
        - ``build/trials/ls_r3k``
      * - reltol = 3e-4, KLU
        - ``load_step``, tt, 18.3 us
        - 56,010
        - 10,054
        - 212,966
        - 576 s
        - settled ripple +0.03 mV, band +0.12 and +0.15 mV, lowest VOUT with AWAKE low +0.12 mV,
          undershoot -0.12 mV
        - ``build/trials/ls_r34k``

   The converter and load-step benches now set reltol = 3e-4 and factor with KLU, with
   trapezoidal integration and the 0.5 ns limit as before. This takes 27% of the Newton
   iterations off the 16 us run at tt, 30% at ss and 26% off the load step at tt. The 16 us run
   then takes 10.8 minutes of CPU at tt, 12.3 at ss and 9.0 at ff, against 12.7 and 17.8 minutes
   and a stop at 14.1 us, and the load step at tt takes 9.6 minutes against 13.8. The CPU time of
   one iteration rose from 2.5 to 2.9 ms between the tt runs as the machine's load grew, so the
   iteration counts compare the settings better than the minutes do. Over 10 to 14 us the ff
   run agrees with the run that stopped within 0.01 mV in mean VOUT, 0.03 mV in ripple and 0.04%
   in fsw. The committed benches, run through ``signoff sim`` at tt (``build/rt_conv_tt`` and
   ``build/rt_step_tt``), accepted the same time points and printed the same figures as their
   trial copies. Their rows stand as before the change (the drift of the 1 mA window, 0.236
   mV/us, and the load step's end level, 1.090 V, still miss).

   The load step with the change also ran to its end at ss (``build/rt_step_ss``, 89,781
   accepted points, 18.7 minutes of CPU) and ff (``build/rt_step_ff``, 51,411, 7.3 minutes),
   where the earlier runs at reltol = 1e-4, on the first amplifier, had reached the 30-minute
   limit. At ss it meets every row but the end level (0.995 V). At ff VOUT swings between 0.71
   and 1.11 V from the step to the release, so the settled ripple (401 mV) and both band rows
   miss. No reltol = 1e-4 run at these corners has reached that span, so the swing has not been
   compared with one.

   reltol = 1e-3 was faster still and held every converter figure at tt, but at ss it deepened
   the bottom-plate dip from -67.1 mV, the same on all four plates, to between -71 and -90 mV,
   which uses the whole tenth of the margin (22.8 mV against 23.3 mV). In the load step it moved
   the settled ripple and the band maximum by two to three times their tenths. trtol = 70 at
   reltol = 1e-4 deepened the dip just as much, so the dip follows how finely the edges are
   resolved and not the Newton tolerance. KLU moved no figure by more than the pivoting noise
   and cut the CPU time of an iteration by 8 to 15%.

   The step limit stays at 0.5 ns. A 1 ns limit stopped the tt run at 15.7 us with "timestep
   too small" in the p-well diode of S2's isolbox, and 2 ns stopped the short runs at 2.7 and
   3.3 us on the same isolbox. At 2 ns the switch gates rang from point to point by 3.5 mV
   between edges, which is the trapezoidal rule's own ringing, and each clock edge began inside
   one long step. Damped trapezoids (xmu = 0.45) carried a 2 ns run to its end with wrong
   figures. The limit therefore keeps the first step into each edge short, and neither the
   ring VCO nor the quiet spans need it. The isolbox diode can still stop a run, as it stopped
   the ff run at reltol = 1e-4, and the runs with reltol = 3e-4 that finished at ss and ff do
   not show that it never will. The start-up bench, which integrates by gear with a 1 ns limit,
   was not tried with the change.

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

Controller ran at twice the clock rate
   The start-up bench read the logic inputs through an ADC bridge with thresholds at 30% and 70%
   of VDDL, and between them the bridge hands d_cosim an unknown. Verilog counts 0 to X and X to 1
   as two rising edges, so every clock edge advanced the controller twice. HOLD fell 4.0 us after
   rst_n instead of 8.1 us (start-up bench, tt, read from the HOLD and SS records, against an
   Icarus run of the controller alone), the search steps were half their length and RAMP lasted
   3 us. The bridge now has one threshold at half of VDDL.

Start-up relaxes instead of ramping (open)
   The start-up row has had three recorded attempts, each at tt with nominal devices.

   1. First amplifier (runs of the first circuit). VOUT jumps to about 0.8 V when HOLD falls,
      decays and rises in bursts, because VCTRL moves through C_c at the amplifier's
      bias-limited rate while the stage pumps hard. The one ss mismatch sample that finished was
      not settled 27 us after VIN reached 2.0 V and held 0.709 V at 1 mA. The bottom plates reach
      -0.35 to -0.51 V in the first cycles.
   2. Repaired amplifier with XDU widened, bench still clocking the controller twice an edge
      (``build/me_diag2``, to 22 us). The pull-up fired 2 us after the ramp started, once SS
      had run 0.5 V ahead of VOUT, lifted VCTRL to 0.92 V and VOUT overshot to 1.08 V. The
      pull-down then took VCTRL to the floor, and after BOOST fell VOUT drooped to 0.74 V at
      22 us, since the amplifier alone moves C_c at about 5 mV/us at the floor.
   3. Repaired amplifier with the soft start of commit 003aa6c and the bridges at one threshold
      (``build/me_diag6``, to 34 us). HOLD falls 8.0 us after VIN reaches 2.0 V. The pull-up
      fires within 1 us of the ramp's start but lifts VCTRL to 1.0 V, VOUT overshoots to 0.97 V,
      and the loop relaxes between 0.83 V and 1.07 V with a period of about 5 us. SS jumps by up
      to 0.5 V when the detector fires, since the gates of XMPS and XDS on SS (80 um2 together)
      outweigh its 0.22 pF capacitor and couple the moving tails into it.

   4. Repaired amplifier with the proportional boost, the faster floor release and the 0.66 pF
      soft-start capacitor (runs ``build/st1_diag``, to 42 us, and ``build/st2_diag``, to 22 us
      with the amplifier's nodes saved). The search ended at 00000 with trim_fault set, since
      the amplifier's bias line was still falling from AVIN through the whole search (IREF_TRIM
      1.96 V to 1.70 V against about 1.43 V settled), so the amplifier had almost no current to
      decide with. When the ramp started the boost lifted VCTRL to 0.70 V within 1 us and VOUT
      jumped from 0.12 V to 0.85 V, well above SS. The pull-down took VCTRL back to the floor,
      the loop relaxed once more (VOUT 0.78 V to 1.04 V at 18 us), and BOOST fell 5 us after
      the ramp with VOUT above its target. From there the amplifier alone, at its floor bias,
      could not lift VCTRL, and VOUT fell at the 100 uA rate to 0.63 V until AWAKE rose at
      31.5 us. VOUT then settled at 0.90 V, and the lowest bottom plate was -0.50 V.

   5. The same amplifier with the bias line pulled down in reset, the trim DAC's bit pull-downs,
      the new sense comparator and a 5 us wait before the search (``build/st4_diag``, to 47 us,
      39.6 minutes of CPU). The search now ends at 14 without trim_fault. The relaxation is
      unchanged: HOLD falls at 18.5 us, VOUT jumps to 0.83 V while SS is at 0.33 V, the pull-up
      fires again at 24 us and VOUT reaches 1.06 V, BOOST falls at 29 us with VOUT falling
      through 0.88 V, and VOUT droops to 0.77 V until AWAKE rises. After the step to 1 mA the loop
      swings between 0.69 V and 1.06 V for 4 us and then settles from below (0.876 V mean over
      the last 3 us, still rising). The lowest bottom plate is -0.51 V, in the first cycles after
      HOLD falls, against the -0.3 V of ``bottom_plate_startup``.

   After attempt 3 the analysis pointed at two faults of the large-signal path. The boost was a
   fixed 50 uA with R_z shorted, so VCTRL slewed past the level the ramp needs before VOUT
   answered through the tank, and SS had to be stiffer than the gates on it. A boost whose current
   grows with the error beyond the band and a larger SS capacitor were built for attempts 4 and 5,
   and the relaxation stayed. While the boost fires, R_z is bypassed, so the loop from the error
   to VOUT is two integrators (C_c and the tank) with the stage's delay and no proportional term.
   VCTRL also starts each RAMP from 0 V, below the ring's dead span, so the error has grown to the
   boost's full current by the time the stage answers. The next steps are a boost path that keeps
   a proportional term and a RAMP that starts VCTRL at the floor rather than at 0 V. Each run took
   15 to 40 minutes of CPU, most of it in the bursts after HOLD falls, so the row also stays beyond
   the bench's 15-minute limit.

Soft start
----------

The start-up sequence now tells PARK, RAMP and RUN apart inside the amplifier on its three
control inputs, and the soft-start node SS is charged from VREF through a resistor. The figures
below are from ``benches/soft_start.sp`` (bench ``soft_start``), which ramps VIN as the start-up
bench does, holds the controls of each state through their drivers' resistance with a
one-microsecond stand-in for the search, releases HOLD at trim code 16 and runs 14 us past it
at 100 uA. Every run is extracted (the core cells from their layouts) and converged by gmin
stepping, with no transient operating point.

============  =====  =====  =====  ============================================================
State         CAL    SOFT   BOOST  Amplifier
============  =====  =====  =====  ============================================================
RESET, WAIT   1      1      1      SS at AVIN, C_c on VCTRL, the floor lifts both (with a faster
                                   FX), the bias line pulled down
SEARCH        1      0      1      SS at AVIN, C_c cut from VCTRL, floor off
PARK          0      1      0      SS at 0 V, VCTRL and C_c at the floor, boost disarmed
RAMP          0      1      1      SS charged from VREF through R_SS (0.46 Mohm on 3 pF), floor on
RUN           0      0      hold   SS lifted past VREF towards AVIN at about 0.35 V/us, floor on
                            or
                            AWAKE
============  =====  =====  =====  ============================================================

HOLD fell 13.7 us after VIN reached 2.0 V
   The 20-cycle wait and the 33-cycle search at the 4 MHz bench clock took 13.25 us before PARK.
   The bench clock is now 8 MHz in every place that names it (the start-up bench, the trim check,
   the logic bench and the flow's constraints), the wait is 40 cycles so that the bias still gets
   its 5 us, and the search keeps its cycle counts. HOLD falls 76 cycles (9.5 us, 9.6 us with the
   release between edges) after ``rst_n`` at every corner (logic bench, ``build/lg3``). The
   search then lasts 4.1 us. The trim check with the nominal sample on the final amplifier ended
   3 codes (tt) and 2 codes (ss) below the best code (``build/tc3``), inside the 2 to 4 codes of
   the open ``trim_search`` row. Whether each step still resolves a quarter step at ss was judged
   only by that end code; no deck of single steps was run.
   The flow at 8 MHz closes with 73.9 ns of setup slack and 0.095 ns of hold slack
   (``build/flow8``).

PARK left VCTRL at 0 V
   SOFT pulled VCTRL to ground in PARK and the floor was off while SOFT_H was high, so RAMP
   started with VCTRL at 0 V. The pull-down is gone and the floor is on outside the search. C_c
   cannot reach the floor within two PARK cycles (50 pF from the floor's 13 to 22 uA, and FX
   moves at 0.1 V/us), so C_c now joins VCTRL in reset and wait, where the floor lifts both, and a
   quarter core copy speeds FX while CAL_H and SOFT_H are high. The search cuts C_c from VCTRL as
   before and leaves it at that level. C_c at the end of the wait and VCTRL when HOLD falls are
   in the table below, 120 to 160 mV above the floor levels of the amplifier's own bench
   (0.370, 0.476 and 0.242 V), since FX lags the lift.

Soft-start ramp followed the bias core
   A copy of the bias core charged SS, so the ramp took 5.4 us at tt, 9.9 us at ss and 3.3 us at
   ff. SS now charges from VREF through an rppd resistor into a 3 pF MIM, so its time follows
   R C alone (0.81 to 1.21 times nominal over the corners) and it rounds into VREF. With RAMP at
   56 cycles (7 us) SS comes within 2% of VREF 5.77 us (tt), 6.91 us (ss) and 4.86 us
   (ff) after HOLD. The passives' spread is wider than the 5 to 7 us window, so ff lands
   slightly early.

SS stopped at VREF in RUN
   The old node continued past VREF at a quarter of its rate, and a node left near VREF holds the
   target about 23 mV low through the twin device. In RUN a long PMOS now lifts SS at about
   0.35 V/us (0.24 V/us at ss), so it is 0.25 V above VREF about 1 us into RUN, and 1.13, 0.90
   and 1.33 V above VREF at the end of the runs.

Pull-down fired at the end of the ramp (open)
   Near the end of the exponential both SS devices conduct, so the detector's positive side is
   twice as wide and the pull-down fires about 14 mV above VREF, against 38 mV with SS high. Over
   the last part of the ramp VOUT runs 20 to 35 mV ahead of SS at ff, because the tank's charging
   current falls faster than the amplifier moves C_c inside the band (about 10 mV/us of VCTRL,
   against the 22 mV/us the ramp's slowing asks for at ff). The pull-down then fires, takes about
   70 mV off VCTRL, and VOUT falls to about 0.85 V, near the pull-up's band edge, where the
   amplifier's own current lifts VCTRL at only 1 to 5 mV/us (``build/ss5_ff``). In ``build/ss6_ff``
   the pull-down fired 3 us after HOLD instead, VOUT lagged SS, and at the start of RUN the pull-up
   fired and VOUT rose to 0.966 V, still falling at the end. Two trials with R_SS 4% longer did not
   help. With RAMP at 44 cycles and a slower RUN pull-up (``build/ss3_ff``), VOUT still ran ahead
   and the pull-down fired. With the pull-down disarmed in RAMP (``build/ss4_ff``), VOUT ran 65 mV
   ahead of SS and peaked at 0.972 V. The fix needs the amplifier to move C_c faster inside the
   band during RAMP, or a ramp whose slowing the loop can follow at ff.

Nodes between open switches stopped two operating points
   The first cut passed the RAMP charging path through three switches in series (CAL_H low,
   SOFT_H and BOOST_H high) and the faster FX through two. In RUN the nodes between them had no
   DC path, and the trim check's DC sweep of the codes at tt stopped with "timestep too small" at
   VREF (``build/tc_tt``), while ``amp_ac`` at tt fell back to a transient operating point
   (``build/amp_check``). A trial with a 1 Gohm resistor on the node between the FX switches,
   in a scratch copy of that run, found the operating point by gmin stepping. Each path now has
   one switch on a gate decoded by a small NAND gate (RAMPH and WAITB).

Model regulated at 0.55 V after the new ramp
   On the logic bench the model's exponential ramp fired the boost, and the model, which
   shorted R_z while the boost fired, relaxed as the circuit did before R_b and ended at 0.55 V
   with BOOST low. The model now passes the boost current through R_b (``r_b``, 3 kohm), as the
   circuit does, and the clean start-up holds 0.9097 V mean at 100 uA (``build/lg3``).

The amplifier's own rows on the final netlist (extracted, ``build/amp_check2``):

======================  =========  =========  =========  ============
Row                     tt         ss         ff         Limit
======================  =========  =========  =========  ============
amp_slew_up (V/us)      1.17       0.76       1.50       0.5 or more
amp_slew_down (V/us)    0.57       0.34       0.81       0.1 or more
pm_min_bias (deg)       113.5      113.7      111.3      60 or more
pm_max_bias (deg)       119.3      120.3      118.2      60 or more
op_error_min_mv         0.0012     0.0013     0.0138     10 or less
op_error_max_mv         0.0001     0.0002     0.0002     10 or less
bias_start (nA)         456        342        619        50 or more
======================  =========  =========  =========  ============

``signoff run signoff/error_amp.toml`` ends SIGNOFF PASS on this netlist (DRC, LVS, extraction
and ``amp_pm``, ``build/signoff/error_amp``), with the drawn amplifier at 119,600 um2.
``amp_ac`` found every operating point by gmin stepping. ``amp_slew`` at ss fell back to a
transient operating point in its pass with BOOST low, and ``bias_start`` at ss fell back at its
first point, where AVIN is 0 V. Both benches were mended afterwards (see "Slew pass with BOOST low
started from a transient operating point" and "Bias start-up searched an operating point with no
supply"); in ``build/c7_amp`` the rows read as in the table, with ``bias_start`` at 341 nA at ss.

Start-up budget, from the soft-start bench (extracted core). HOLD's time is the controller's
count at 8 MHz, the same at every corner. The settling time is the last time VOUT was outside
2% of its mean over the last 2 us, counted from HOLD. At tt and ff that mean was still moving
when the run ended, so neither corner's overshoot or settling is a met figure. The same bench
on the amplifier one commit earlier, whose only difference was two series switches in place of
the decoded one ahead of FX, gave 0.908 V, 13.5 mV and 5.5 us at tt and 0.870 V (moving),
53.4 mV and over 11.3 us at ff (``build/ss5_tt``, ``build/ss5_ff``): once the boost has fired
near the ramp's end, where VOUT lands depends on the firing's timing, and the amplifier alone
then corrects it at a few mV/us.

===========================================  ================  ================  ================
Phase                                        tt                ss                ff
===========================================  ================  ================  ================
HOLD falls after VIN reaches 2.0 V (us)      9.6               9.6               9.6
C_c at the end of the wait (V)               0.496             0.575             0.392
VCTRL when HOLD falls (V)                    0.499             0.572             0.402
SS within 2% of VREF after HOLD (us)         5.77              6.91              4.86
Highest VOUT after HOLD (V)                  0.916             0.915             0.966
VOUT mean over the last 2 us (V)             0.887, moving     0.909             0.948, moving
Overshoot of that mean (mV)                  28.8              6.2               17.8
Settling after HOLD (us)                     9.4               7.6               9.1
BOOST's hold ends after VIN at 2.0 V (us)    20.6              20.6              20.6
Run folder                                   ``build/ss6_tt``  ``build/ss6_ss``  ``build/ss6_ff``
===========================================  ================  ================  ================


Start-up run time
   In CI every start-up run reached the bench's 15-minute limit, and the nominal tt run to its
   end took 30 minutes of CPU, most of it in the 9 us at 1 mA after the load step. The bench now
   ends the start-up run once its settling window has been taken, at AWAKE's time, and takes the
   level at 1 mA from a second deck, ``benches/startup_1m.sp``. That deck runs the converter at
   1 mA from an operating point, as ``converter`` does, with AWAKE high and the trim code that
   the start-up run latched. Both decks hold one instance of the converter and no other
   subcircuit, so a mismatch seed draws the same devices in both. ``hatchpump.startup`` runs the
   two decks as one command bench, prints the figures of both and fails where either run fails.
   ``bottom_min_v`` is the lower of the start-up's plates and those of the 1 mA run from HOLD's
   release, and ``vout_1m_drift`` holds the drift of the 1 mA window within 0.2 mV/us.

   ngspice evaluates a deck's ``.meas`` lines at every stop of a run, with the windows that the
   run has reached, so the start-up deck stops at reset's release and when HOLD falls to print
   ``rusage`` for each phase, and measures its figures in the control block once the run ends.

   The trials below ran the start-up deck at tt with nominal devices up to the end of its
   settling window (31.5 us), each with one change on the row above. A change is kept where the
   trim code holds and settle_us and the lowest plate move by less than a tenth of their margins,
   0.04 us and 21 mV. The CPU times come from a machine shared with four to eight other runs and
   vary by about a quarter from run to run; the Newton iterations do not. Every run here is
   schematic with the error amplifier, ring VCO and trim DAC extracted, from the cells that
   signoff writes for the bench. In the first row the
   deck's ``.meas`` lines ran only at the first stop, so its code and plates were not read.
   ngspice reads the variable ``nostepsizelimit`` again at each resume, so the third row lifts the
   1 ns limit to tend/50 until HOLD falls and restores it for the settling.

   .. list-table::
      :header-rows: 1

      * - Change
        - Ramp
        - Calibration
        - Settling
        - Whole run
        - Code, settle_us, lowest plate
        - Run folder
      * - gear, 1 ns, reltol 1e-4
        - 5,401 points, 50 s
        - 17,539 points, 199 s
        - 31,068 points, 484 s
        - 54,008 points, 734 s
        - not read, 24.604 us, not read
        - ``build/rt_base_tt``
      * - reltol 3e-4, KLU, xtrtol 2
        - 5,110 points, 41 s
        - 16,033 points, 142 s
        - 22,896 points, 353 s
        - 44,039 points, 537 s
        - 14, 24.608 us, -0.507 V
        - ``build/rt_new2_tt``
      * - no step limit until HOLD falls (not kept)
        - 893 points, 17 s
        - 3,211 points, 64 s
        - 22,862 points, 334 s
        - 26,966 points, 415 s
        - 14, 24.604 us, -0.507 V
        - ``build/rt_seg_tt``
      * - 2 ns limit after HOLD falls (not kept)
        - 892 points, 13 s
        - 3,211 points, 46 s
        - 16,788 points, 330 s
        - 20,891 points, 389 s
        - 14, 24.609 us, -0.507 V
        - ``build/rt_seg2n_tt``

   The lifted and the 2 ns limits held the figures at tt but stopped other runs, and so did
   trapezoids, from the start or from HOLD's fall. ngspice takes a change of method up on
   resume: of the two ss runs below with the limit lifted in the calibration, the gear run
   stopped at 23.05 us and the one that changed to trapezoids when HOLD fell ran to its end,
   with the same points up to HOLD. The deck is left at the second row of the table above,
   gear with the 1 ns limit throughout, which ran to its end at tt (``build/rt_new2_tt``) and ff
   (``build/rt_gear_ff``, 514 s).

   .. list-table::
      :header-rows: 1

      * - Deck
        - Corner
        - Stopped with "timestep too small"
        - Run folder
      * - 2 ns after HOLD, limit lifted before
        - ff
        - at 19.8 us in the p-well diode of ``xpc1.xia2`` (folder since overwritten; with
          trapezoids from HOLD it stopped there at 18.9 us)
        - ``build/rt_mix_ff``
      * - 1 ns after HOLD, limit lifted before
        - ff
        - no, ran to its end
        - ``build/rt_g2_ff``
      * - 1 ns after HOLD, limit lifted before
        - tt, sample 1
        - at 1.97 us in the ramp at VREF
        - none kept
      * - 1 ns after HOLD, limit lifted in the calibration only
        - tt, sample 2
        - at 11.03 us in the calibration at VREF
        - ``build/rt_liftcal_tt``
      * - 1 ns after HOLD, limit lifted in the calibration only
        - ss
        - at 23.05 us in the p-well diode of ``xpc1.xia2``
        - ``build/rt_liftcal_ss``
      * - the same, with trapezoids from HOLD
        - ss
        - no, ran to its end
        - ``build/rt_mixss``
      * - trapezoids from the start, 2 ns, limit lifted before HOLD
        - tt
        - at 11.03 us in the calibration at VREF
        - ``build/rt_trap_tt``
      * - the same
        - ff
        - no, ran to its end
        - ``build/rt_trap_ff``
      * - trapezoids, 2 ns, limit lifted through the ramp only
        - tt, ff
        - at 11.03 us (tt) and 10.53 us (ff) in the calibration at VREF
        - ``build/rt_trapD_tt``, ``build/rt_trapD_ff``
      * - gear at 1 ns, trapezoids from HOLD
        - ff
        - at 20.57 us in the p-well diode of ``xpc1.xia2``
        - ``build/rt_bench_ff``
      * - gear at 1 ns throughout
        - ff
        - no, ran to its end
        - ``build/rt_gear_ff``

   The 1 mA deck releases HOLD at 1 us. A 16 us run of it at tt with code 14
   (``build/lv_tt_long``, 936 s) gives the window means and drifts below, so the bench takes
   its window from 3 to 4.5 us, which reads 0.27 mV below the mean from 12 to 16 us. A 6 us run
   took 308 s (``build/lv_tt_short``). Releasing HOLD at 0.2 us and taking the window 2 us after
   it (``build/lv_ss_rel02``, ss) saved 13% of the CPU time, but raised the drift by 0.046 mV/us
   against the bench's run at ss, more than a tenth of its margin, so HOLD is still released at
   1 us.

   .. list-table::
      :header-rows: 1

      * - Window
        - Mean VOUT
        - Drift
      * - 2 to 3 us
        - 0.90185 V
        - 0.132 mV/us
      * - 3 to 4.5 us
        - 0.90216 V
        - 0.081 mV/us
      * - 4 to 6 us
        - 0.90220 V
        - 0.060 mV/us
      * - 12 to 16 us
        - 0.90243 V
        - 0.009 mV/us

   No deck tried holds every run. The p-well diode of the kit's isolbox, with its 5e5 ohm series
   resistance and no capacitance, stops runs after HOLD falls under either method, and which run
   it stops moves with small changes of the trajectory, as VREF does before HOLD falls. No
   setting of the bench has been found that carries every run through that diode, and the
   committed deck has run only at tt and ff with nominal devices.

   The bench with the change to trapezoids at HOLD ran at the corners below, each alone with its
   two decks one after the
   other, beside four to seven other runs on the machine. Each cell gives accepted and rejected
   time points and the CPU time of the transient. ss takes 11.4 minutes of CPU, against the
   10 minutes aimed at; the calibration at the 1 ns limit (2.0 minutes) and the 1 mA run
   (5.0 minutes) are the largest parts left. The tt run is mismatch sample 2 (seed 2); its 1 mA
   window still drifts at 0.72 mV/us, the slow tail of the loop at 1 mA, so ``vout_1m_drift``
   fails there. A 10 us run of that sample's 1 mA deck (``build/lv_tt_s2_long``, 517 s) still
   drifts at 0.49, 0.33 and 0.21 mV/us over 4.5 to 6, 6 to 8 and 8 to 10 us, with means of
   0.9017, 0.9023 and 0.9030 V, so no window that the bench's time allows is settled there
   until the tail is shortened. At ss the start-up ends its window at 0.881 V, not at the regulated level, so
   its settle_us reads a start-up that has not regulated yet and is not a met figure.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ramp
        - Calibration
        - Settling
        - 1 mA run
        - Whole bench
        - Figures
        - Run folder
      * - tt, sample 2
        - 5,101 / 135, 38 s
        - 16,037 / 699, 130 s
        - 20,841 / 3,248, 231 s
        - 14,364 / 2,814, 188 s
        - 587 s
        - code 15, settle_us 21.09, vout_1m_v 0.9007 V drifting 0.72 mV/us, bottom_min_v -0.504 V
        - ``build/rt_bench_tt``
      * - ss
        - 5,554 / 158, 42 s
        - 15,718 / 743, 123 s
        - 20,574 / 3,005, 221 s
        - 19,730 / 5,548, 299 s
        - 684 s
        - code 14, settle_us 23.77, vout_1m_v 0.9026 V drifting 0.081 mV/us, bottom_min_v -0.387 V
        - ``build/rt_bench_ss``

Start-up runs on the new sequence still reach the bench limit (open)
   With the 8 MHz sequence, the exponential soft start and S2's start-up drive, the nominal
   start-up bench at tt, ss and ff (``build/m1_startup``, beside up to seven other runs) reached
   the 15-minute limit at every corner. The start-up deck alone took 807 s of transient CPU at tt
   (62 s to reset's release, 189 s of calibration, 556 s from HOLD to the end of the window) and
   690 s at ff, and the ss run had not ended its settling window at the limit. The 1 mA run at the
   calibrated code takes another 237 s at tt (``build/lvl_tt``, 15,726 accepted points). From the
   records that the tt and ff runs wrote, the settling times are 17.8 us (tt, final 0.916 V) and
   23.3 us (ff, final 0.879 V with the window still creeping up at about 2 mV/us), the
   overshoots 8 and 37 mV and the lowest plates -0.194 and -0.298 V. The cost is now the 17 us
   from HOLD to the end of the window at the 1 ns limit, which every larger limit tried so far
   stopped at some corner or sample. In CI on a clean clone of af23895 the nominal tt and ff runs
   and four samples ran to their end (see "Start-up runs in CI").

Start-up runs in CI
   In CI on a clean clone of af23895, with the shorter converter runs beside them, 6 of the 15
   start-up runs (nominal and four mismatch samples at each corner, schematic with the error
   amplifier, ring VCO and trim DAC extracted) ran to their end within the 15-minute limit, so
   ``startup`` and ``bottom_plate_startup`` are met at tt and ff for the first time. Six stopped
   with "timestep too small" and three reached the limit, so every start-up row still lacks ss:

   ============  ====  =========  ======  =========  ===========  =========  ==========  ===================================
   Run           Code  Settle     VOUT    Overshoot  Lowest       vout_1m    1 mA drift  End
                       (us)       100 uA  (mV)       plate (V)    (V)        (mV/us)
   ============  ====  =========  ======  =========  ===========  =========  ==========  ===================================
   tt            13    17.82      0.9159  8.3        -0.194       0.9028     0.212       ran, 763 s of CPU
   tt sample 1                                                                           stopped at 10.28 us at VREF
   tt sample 2   15    16.90      0.9227  11.4       -0.194       0.9021     0.147       ran, 794 s
   tt sample 3                                                                           15-minute limit, in the settling
   tt sample 4                                                                           stopped at 10.28 us at VREF
   ss                                                                                    15-minute limit, in the settling
   ss sample 1                                                                           stopped at 15.97 us, p-well diode
   ss sample 2                                                                           15-minute limit, in the 1 mA run
   ss sample 3                                                                           stopped at 10.65 us at VREF
   ss sample 4                                                                           stopped at 21.29 us, p-well diode
   ff            13    23.33      0.8791  36.7       -0.298       0.9022     0.391       ran, 618 s
   ff sample 1                                                                           stopped at 9.90 us at VREF
   ff sample 2   14    17.28      0.9162  16.1       -0.231       0.9025     0.351       ran, 655 s
   ff sample 3   15    21.85      0.9016  13.5       -0.241       0.9045     0.135       ran, 619 s
   ff sample 4   15    21.92      0.9175  11.8       -0.258       0.8974     1.274       ran, 626 s
   ============  ====  =========  ======  =========  ===========  =========  ==========  ===================================

   HOLD fell 9.35 us after VIN reached 2.0 V in every run that ran. The stops at VREF come in the
   calibration, the p-well diode stops in ``xpc1.xia2`` and ``xpc1.xia3`` after HOLD fell. The
   two tt samples stopped at the same time to six digits although they draw different
   devices, so the stop follows an event of the sequence rather than the sample. The stopped
   decks, cut to end 9 us after reset's release, stop again at the same times
   (``build/vr_diag``, ``*_base``). With 1 pF from VREF to ground beside the bench's 10 kohm
   source (``*_cref``) the ss sample 3 ran past its stop, but tt sample 4 and ff sample 1
   stopped at the same times as before, so the node's own capacitance is not the cause, and the
   bench is unchanged. The cause is open, as for the DC sweeps of ``trim_check`` that stop at VREF.

Start-up deck began again from 0 after a stop
   In CI on a clean clone of def2a6c (``/tmp/ci2.WnYp`` on this machine), the runs that stopped
   with "timestep too small" in the calibration went on to the deck's next ``resume``, which
   started the transient again from 0 with the controller's Icarus already ended ("This VVP
   simulation has already run"). Every controller output then stayed low, HOLD never fell, and
   the run spent the rest of the bench's limit on nothing: the nominal tt run took 975 s of
   transient CPU that way after its stop at 10.28 us. The deck now ends the run where the ramp
   or the calibration stopped short of its stop (RSTN high, HOLD low) and says which, so the
   bench fails at once: the tt runs that stop at VREF now end after about five minutes
   (``build/su_s_tt``).

Mismatch samples end where HOLD falls
   The rows over mismatch samples, ``vout_1m`` and ``vout_1m_drift``, read only the code that the
   calibration latched and the 1 mA run at that code; the start-up's settling, its overshoot and
   its bottom plates are judged at the nominal corners. The controller changes the trim bits only
   in its search and at reset, so the code at HOLD's fall is the code for good. A sample's
   start-up deck now ends where HOLD falls and reads the code there (``settle`` set to 0 by
   ``hatchpump/startup.py`` when signoff names a seed), which leaves out the 17 us of soft start and
   settling, about 1,000 s of the nominal run's CPU on this machine. In ``build/su5_tt`` (tt, beside
   up to six other runs) sample 2 took 142 s to reset's release, 260 s of calibration and 533 s
   at 1 mA, and read code 15, 0.9024 V and 0.076 mV/us; the nominal run took 136 s, 266 s and
   1,019 s for the start-up with HOLD falling 9.35 us after VIN reached 2.0 V, and then its 1 mA
   run.

Level runs at reltol 1e-3
   Each start-up run ends with a converter run at 1 mA at its latched code (``startup_1m.sp``),
   533 s of the 935 s that a mismatch sample took in ``build/su5_tt``. The same run of tt
   sample 2 at reltol = 1e-3 in place of 3e-4 (``build/trials/lvl_r3``) read 0.90245 V against
   0.90238 V, 0.0784 against 0.0762 mV/us of drift and -0.1008 against -0.1004 V at the lowest
   plate, in 47,889 iterations against 65,909 (307 against 533 s of CPU, under a lighter load).
   The rows over samples judge the level (margin 22 mV) and the drift (margin 0.12 mV/us), and
   both moved by far less than a tenth of their margin, so the 1 mA run now takes 1e-3.
   ``bottom_plate_startup`` takes the lower of the start-up deck's plates and this run's, and in
   the nominal tt run of ``build/su5_tt`` the start-up deck's was lower by 87 mV (-0.187 against
   -0.100 V).

Start-up overshoot and the level at 100 uA (open)
   ``startup_overshoot`` takes the highest VOUT after the ramp above the mean of the last 2 us
   of the start-up run, which ends 27 us after reset is released. At 100 uA that mean is not
   yet the level the loop settles to. The nominal decks of CI, rerun with VCTRL, SS and the detector's firing diodes
   saved (``build/trials/os/base``, tt) and then 30 us longer (``build/trials/os/long_tt``,
   ``long_ff``, schematic with the core extracted), show why:

   - At the end of RAMP VOUT runs ahead of the target. VCTRL sits near 0.57 V after the pull-up's
     firing early in the ramp, and the amplifier inside the band takes it down only at about
     8 mV/us as the ramp slows, so the 0.5-us mean of VOUT at tt reaches 0.914 V at 20.5 us,
     about 38 mV above the ramp's own target, which with SS at VREF sits n UT ln 2 (about 24 mV)
     below VREF. The pull-down fires, and VOUT comes back to 0.900 V in the 4 us of RUN with
     BOOST held.
   - When BOOST falls, VCTRL dips by about 19 mV for about a microsecond and VOUT sags to 0.890 V
     at 26.5 us. With BOOST low the amplifier at 100 uA moves VCTRL by about 1 mV/us, so VOUT
     climbs back over about 20 us.
   - At tt the 27-us window reads 0.897 V, still rising, and the longer run settles at 0.9004 V by
     45 us. Against that level the settling time is 16.23 us and the overshoot 20.5 mV, against
     16.32 us and 23.7 mV in CI.
   - At ff VOUT stays near 0.917 V from 25 to 33 us and then sinks by about 0.2 mV/us to 0.9105 V
     57 us after reset, still moving. CI's ff figures, 17.44 us and 15.5 mV, are read against
     0.917 V; against the level 57 us after reset they are 20.29 us and 22.2 mV, so the ff overshoot is not met either.

   The ring without the ceiling ended its window at 0.921 V, still on the tail of its own
   overshoot, and read 8 to 9 mV at tt; its peak stood 30 mV above VREF, against 21 mV with the
   ceiling.

   Five trials changed the end of the ramp in copies of CI's extracted netlist, at tt and in two
   cases at ff. Each moved where VOUT stood when BOOST fell, and with it the reading, but none
   brought the peak within 18 mV of a settled level. The final level is the bench's, the mean of
   the last 2 us before 27 us after reset:

   ================================  ============  ===========  ==========  ==================
   Trial (``build/trials/os/``)      Peak (V)      Final (V)    Row (mV)    Peak above VREF
                                                                            (mV)
   ================================  ============  ===========  ==========  ==================
   as built, tt (``base``)           0.9209        0.8970       23.9        20.9
   C_SS 1.35 times (``c135``)        0.9346        0.9240       10.6        34.6
   C_SS 1.7 times (``c170``)         0.9281        0.9211       7.0         28.1
   SS twins 1.5 times (``tw15_tt``)  0.9064        0.8885       17.9        6.4
   same at ff (``tw15_ff``)          0.9534        0.9412       12.2        53.4
   SS twins 2 times (``tw2_tt``)     0.9236        0.9167       7.0         23.6
   same at ff (``tw2_ff``)           0.9297        0.9180       11.7        29.7
   SS twins 3 times (``tw3_tt``)     0.9200        0.9124       7.7         20.0
   ================================  ============  ===========  ==========  ==================

   A slower ramp (C_SS larger) and wider soft-start twins in the input pair and the detector
   (a lower ramp target) gave readings under 18 mV only because VOUT stood 12 to 24 mV above
   VREF when BOOST fell and stayed there. With the twins 1.5 times as wide the tt peak fell to 6 mV
   above VREF, but the pull-down then took VCTRL to 0.52 V, VOUT fell to 0.88 V and was
   still rising at the end, and at ff the ramp ended in a relay that left VOUT at 0.94 V. None
   was taken into the design. Meeting the row needs the loop at 100 uA to settle before BOOST
   falls and BOOST's fall not to move VCTRL, which is a change to the amplifier, not to the ramp.

Start-up at ff against its settled level (open)
   The crossing bench ``startup_settled`` (``benches/crossings.toml``) runs the start-up deck 42 us
   past reset with 2, 3 and 5 us VIN ramps and judges VOUT against the mean of its last 5 us. At ff
   with a 3 us ramp it misses (``build/settled_base``, schematic with the core extracted). VOUT
   overruns the soft-start node early in RAMP (0.874 V against 0.835 V), the pull-down takes VCTRL
   to 0.37 V, and VOUT sags to 0.84 V, 50 mV below the node. After READY the pull-up carries VOUT to
   0.93 V, inside the detector's band of about 40 mV, and BOOST falls there. With BOOST low the loop
   at 100 uA moved VCTRL by only 6 mV in 20 us, so VOUT is still 0.922 V and falling 42 us after
   reset and stays within 2% of that level only from 30.67 us. With 2 and 5 us ramps the same deck
   reads 18.06 and 19.71 us, but with ngspice's default tolerances and matrix solver in place of its
   vntol, abstol, rshunt and KLU the 5 us ramp misses (29.63 us, VOUT settling from below to 0.891
   V) and the 2 us ramp peaks at 0.979 V and ends at 0.678 V (``build/trials/deftol_ff``), so no
   ramp is safe at ff. A 1 us ramp and a clock 50 ns later read 22.73 and 17.91 us
   (``build/trials/i25/p_r1_ff``, ``p_ck_ff2``). At tt with a 5 us ramp the crossing reads 16.26 us,
   and at ss with a 2 us ramp 20.35 us against 0.9217 V, still falling. Four of its nine runs stop
   with "timestep too small" (``signoff/pending``). Inside the band only the amplifier's integrator
   moves C_c, at a rate set by the low bias that the controller-current and unity-gain rows call
   for, so a residual left when BOOST falls decays over tens of microseconds.

   Three changes were tried on the 3 us ff case, on copies of the start-up deck with the extracted
   cells (``build/trials/i25``, figures against the last 5 us of a 42 us run):

   ===================================  ==================  ===========  =======================
   Trial                                Run                 Settling     Level (V)
   ===================================  ==================  ===========  =======================
   as built                             ``p_r3_ff``         30.67 us     0.9218, falling
   BOOST held 63 cycles after READY     ``a1_s63_ff3``      24.93 us     0.9170, falling
   detector sinks of 2.5 units, band    ``a2_band_ff3``     none         0.7645
   about 20 mV
   C_c of 25 pF                         ``a3_cc25_ff3``     none         0.388, falling
   ===================================  ==================  ===========  =======================

   The longer boost held VOUT near 0.935 V for 4 us, since the error stayed inside the band, and
   its figure is read against a level still falling by 0.44 mV/us. The narrower band fired the
   pull-down at 20 mV, VCTRL stood at 0.34 V when BOOST fell, and VOUT fell to 0.75 V with VCTRL
   at 0.37 to 0.39 V. With C_c halved the pull-down took VCTRL to 0.05 V, below the floor, and
   VOUT fell by 17 mV/us at the end of the run; with a 2 us ramp it was at 0.54 V and falling
   (``a3_cc25_ff2``). None was taken. The row needs the error at BOOST's fall to be within about
   1% of the settled level, which the relay of the boost with a band of 40 mV does not give.

Calibration stopped at VREF (open)
   The stops named node VREF and came 6 ns after the clock edge at which the first bit is
   decided: 10.276 us at tt and 9.901 us at ff, the same time to five digits in every run of a
   corner that stopped. The deck of tt sample 1 at reltol = 1e-4, cut to end where HOLD falls,
   with VREF, SENSE, PRE and the trim nets saved (``build/vref_diag``), shows the event: PRE and TRIM3 rise
   and TRIM4 falls at 10.272 us, T4_H falls from 2.2 V to 0 V within 0.3 ns, and TRIMP, the
   drain of the trim pair whose gate is VREF, swings from 0.03 V to 0.70 V within 2.5 ns. VREF,
   held through the bench's 10 kohm, follows it up by 11 mV, and Newton stops there. On the tt
   nominal deck cut at HOLD's fall (``build/vref_trials``), SENSE read through 1 ohm and 5 fF
   as the trim check does (``v2``) and the deck without KLU (``v3``) stopped at the same time,
   while reltol = 1e-4 in place of 3e-4 (``v1``) ran through, with the calibration at 254 s of
   CPU against 273 s for a sample that ran through at 3e-4 beside it. Of the eight runs below,
   six stopped at 3e-4 (CI on a clean clone of def2a6c) and two at 1e-4 (``build/su4_tt``,
   ``build/su4_ff``, with ``build/vref_trials/v1`` for the tt nominal deck):

   ===========  ===========  ============
   Run          3e-4         1e-4
   ===========  ===========  ============
   tt           stopped      code 13
   tt sample 1  stopped      stopped
   tt sample 2  ran through  code 15
   tt sample 3  ran through  stopped
   tt sample 4  stopped      code 15
   ff           stopped      ran through
   ff sample 1  stopped      code 12
   ff sample 2  stopped      code 14
   ===========  ===========  ============

   The codes are those of CI on af23895 where that run gave one (tt 13, tt sample 2 15, ff
   sample 2 14). With the controller's output bridges rising and falling in 1 ns rather than
   0.2 ns (``build/vref_edge``, reltol = 1e-4), tt sample 1 still stopped at 10.277 us and sample
   3 ran through to code 15, and with a 2 ns step limit up to HOLD's fall four of eight samples at
   tt and ss stopped there (``build/trials/su2n``). The start-up deck now runs at reltol = 1e-4. The stop follows the swing of
   TRIMP when a trim unit is switched off, and is left open.

   In CI on a clean clone of 8cf4126 (``/tmp/ci4``, this machine, reltol = 1e-4) the ss nominal
   run and ss samples 1 to 3 stopped at VREF 10.652 us into the run, tt samples 1 and 3 at
   10.276 us, and ff sample 3 ran its calibration through but stopped at VREF 1.30 us into its
   1 mA run. The decks of tt sample 1 and ss sample 1, rerun with 100 Newton iterations a time
   point in place of 10 (``itl4``), with Gear held to second order (``maxord = 2``), and with
   both (``build/trials/vref``), stopped at the same times to five digits, so the stop does not
   come from the iteration limit or the order of the method. A 1 pF capacitor from VREF to ground
   beside the bench's 10 kohm did not move it either: the 42-us start-up deck with a 2 us ramp at
   tt and with a 5 us ramp at ss stopped 7.526 and 10.652 us into the run, as without it
   (``build/trials/i25/cref_tt2``, ``cref_ss5``).

Controller flow
---------------

``hatchpump_ctrl`` is taken from its SystemVerilog to a routed and extracted layout by the kit's
stock OpenROAD-flow-scripts flow on ihp-sg13g2. The script ``flow/run.py`` runs the flow's stages
from synthesis to the final report with ``flow/config.mk`` and ``flow/constraint.sdc``, on two
threads, and prints the worst setup and hold slack over the slow and fast corners and the
violations left by the detailed router. It reads them from the flow's own metrics and reports, and
it stops with an error when a stage fails or a report, a section or a value is missing. To run it,
type ``make flow``, or name your own run folder::

    signoff sim signoff/hatchpump.toml flow --out build/NAME

The flow works in ``orfs/`` under the run folder (``build/NAME/spec/flow/tt/orfs``), which holds
the flow's logs, reports and results, the final database, SPEF and GDS included. Every run starts
that folder afresh. The bench has no corners of its own, since the flow times both Liberty corners
in one session, so ``signoff`` lists it at tt. A run takes about 70 seconds.

=============================  ==========================================================================
Setting                        Value
=============================  ==========================================================================
Clock                          125 ns (8 MHz), 0.1 ns uncertainty
Corners                        slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, repaired together
Synthesis                      yosys with ``read_slang``, mapped against the slow Liberty
Derate                         5%, early and late, on cells and nets
Port budgets                   25 ns at most and 0 ns at least on every input and output
Ports                          inputs driven by ``sg13g2_buf_4``, 10 fF on each output
Fanout                         8 at most, clock tree included (``CTS_CLUSTER_SIZE`` 8)
Clock tree                     ``CTS_BUF_DISTANCE`` 100 um
Hold repair                    ``HOLD_SLACK_MARGIN`` 0.1 ns
Floorplan                      30% core utilisation, placement density 0.60
Routing tracks                 0.48 um across and 0.42 um up on Metal1 to Metal5 (``flow/make_tracks.tcl``)
Global routing                 Metal2 to Metal5, layer adjustment 0.3 (``flow/fastroute.tcl``)
Fill                           ``sg13g2_fill_1`` to ``sg13g2_fill_8``, no decap cells
=============================  ==========================================================================

The platform's own tracks are not on the pitches of the kit's LEF, so ``flow/make_tracks.tcl``
replaces them. The stock flow places fill after detailed routing, where decap cells can break the
finished routes, so the fill list leaves them out.

Note that rst_n, awake and sense are asynchronous to clk. They are given the clock's port budgets,
so that their paths stay bounded and their hold is repaired, but the timing says nothing about
their synchronisation. The budgets count from the clock at its port, not from the mean arrival at
the registers as a sign-off timing check of a digital block would count them.

Flow results
~~~~~~~~~~~~

The figures come from the routed layout with the flow's own RC extraction (OpenRCX), in the run folder
``build/fl1`` (``signoff sim signoff/hatchpump.toml flow``). The split by
corner and the worst paths were read from that run's final database and SPEF in a separate
OpenSTA session with the same two corners (``build/fl1_corners``).

==================  ========  ========  ===========================================
Figure              slow      fast      Worst path
==================  ========  ========  ===========================================
setup_slack_ns      148.89    149.48    awake to boost, through both port budgets
hold_slack_ns       0.38      0.10      boost_hold to itself, after hold repair
==================  ========  ========  ===========================================

The bench printed ``setup_slack_ns = 148.8870``, ``hold_slack_ns = 0.0957`` and
``route_violations = 0``, and the three flow rows are met. Between registers the worst setup slack
is 247.44 ns at the slow corner (count[0] to trim[3]). The hold slack sits near the flow's hold margin of 0.1 ns,
because hold repair stops there. The controller has 198 cells, 27 of them registers, on a die of
129 um by 129 um (35% of the core used, fill aside). The clock tree has 5 buffers and an inverter,
with 0.12 ns of setup skew. The detailed router cleared the 82 violations of its first pass by its
fourth, and no antenna violation remained.

Start-up stopped in PARK with the sense stuck high
   PARK released HOLD only once SENSE read VCTRL low. A sense stuck high ends the search at
   11111 and sets trim_fault, and PARK then waited with HOLD high for good, so READY never rose
   (logic bench, ``build/lg1``). After a search that ended at 00000 or 11111, HOLD is now
   released at the park limit (``PARK_LIMIT_CYCLES``, 16 cycles or 4 us) even if SENSE still
   reads high. A search that ends inside the range still waits for SENSE as before. On the model
   a working sense reads VCTRL low within the two cycles of PARK, since SOFT pulls VCTRL down,
   and a search with SENSE stuck high adds 3.5 us to the start-up (``build/lg4``). The
   ``startup`` bench has not been rerun with this change, which leaves its ports and every other
   state as they were.

Logic bench
~~~~~~~~~~~

The ``logic`` bench simulates ``hatchpump_ctrl`` in Icarus and holds two rows of the
specification's limits: ``logic_bench`` (``failures``, at most 0) and ``logic_reset``
(``unknown_outputs``, at most 0). Run it from the project's root:

.. code-block:: sh

   signoff sim signoff/hatchpump.toml logic --out build/logic

The bench is a command (``python3 -m hatchpump.logic``) with no corners, since no process,
supply or temperature bears on a digital simulation, so it runs once, under ``tt``. The command
compiles and runs two testbenches with ``iverilog -g2012`` and keeps their logs in the run
folder (``logic_reset.log`` and ``logic.log``, with the compiler's in ``logic_reset_build.log``
and ``logic_build.log``). It exits non-zero if
a compilation or a simulation fails, or if a testbench does not print its figure exactly once,
so a bench that cannot run never gives a figure.

The reset test (``benches/logic_reset_tb.sv``) drives every input to X and then to Z before
reset, asserts reset while the clock, AWAKE and SENSE move through X, Z, 0 and 1, and releases
it with AWAKE and SENSE still unknown for four more cycles. It does this from power-up and again
in RUN. It samples every output bit every 10 ns and on every change, and ``unknown_outputs``
counts the bits that were ever X or Z once reset had been asserted.

The self-checking testbench (``benches/logic_tb.sv``) runs the controller on the real-number
model (``model/hatchpump_model.sv``) at VIN = 2.2 V and 100 uA on the 8 MHz clock. SENSE comes
from the model unless a case forces it. The cases run in this order:

============================================  ============================================================
Case                                          Checks
============================================  ============================================================
Clean start-up, offset +3.4 mV                READY rises, trim_fault low, code within one step of
                                              16 + offset / step, mean, lowest and highest VOUT within
                                              0.875 to 0.925 V over 10 us from 10 us after BOOST follows AWAKE
AWAKE with the clock stopped                  clock stopped low and then high after READY, AWAKE raised and
                                              lowered twice each (1 mA while high): BOOST follows within
                                              1 ns and no other output moves
SENSE stuck at 0 and at 1                     code 00000 or 11111, trim_fault set, READY rises, PARK lasts
                                              2 cycles (stuck at 0) or the park limit (stuck at 1)
Offsets of +25, -25 and -7.6 mV               code at the end of the range with trim_fault set, or within
                                              one step with trim_fault low, READY rises
SENSE high for six cycles of PARK             HOLD stays high while SENSE is high, PARK lasts 7 cycles or more
Reset in every state                          reset asserted between clock edges in WAIT, SEARCH with PRE high
                                              and low, PARK, RAMP, RUN with BOOST held, RUN with AWAKE high
                                              and RUN with the clock stopped: every output takes its RESET
                                              value at once and two cycles later, and the next start-up
                                              ends with the same code
============================================  ============================================================

Monitors run through every case while reset is released and count a failure when the order of
the controls is broken. HOLD must fall on a clock edge, after CAL has fallen, with SOFT high, PRE
low and BOOST high, after at least ``PARK_CYCLES`` of PARK, with SENSE read low at that edge
(or trim_fault set and exactly the park limit reached) and, where SENSE comes from the model,
with the model's VCTRL at or below the sense trip point. CAL never rises without reset, PRE rises only while CAL is high and lasts
``PRECHARGE_CYCLES``, the code changes only at clock edges while CAL is high, READY rises
``RAMP_CYCLES`` after HOLD falls and after five precharges, SOFT falls with READY, BOOST falls
with CAL into PARK and rises with HOLD's fall, and otherwise falls no sooner than
``SETTLE_CYCLES`` after READY. Each failure is printed as a ``failed:`` line with the case and
the time, and the counts are printed last.

The planted fault ``tests/faults/boost_on_clock.patch`` registers BOOST on the clock, which is
the slip that the case with the clock stopped is there to catch.

=========================================  ==========  =================  ==========================
Run                                        failures    unknown_outputs    Run folder
=========================================  ==========  =================  ==========================
Controller before the park limit           1           0                  ``build/lg1``
Controller as committed                    0           0                  ``build/lg4``
With ``boost_on_clock`` applied to a copy  4           0                  ``build/lg5_fault``
=========================================  ==========  =================  ==========================

These runs used the model of commit 7d9fa20 with its default parameters. In ``build/lg4`` the
clean start-up ended at code 10011 (19, against 19.4 for +3.4 mV), READY rose 80 cycles (20 us)
after the release and VOUT on the model held 0.9106 V mean (0.9004 to 0.9211 V) at 100 uA. The
VOUT printed for 1 mA with AWAKE high and the clock stopped is not judged by this bench.

Model
-----

VCO runs stopped with a step too small
   The ``model`` bench first held VCTRL of the ring and its shifters with an ideal source, and
   runs stopped with "timestep too small" at the ring's gate node (``xvco.gate``) under gear and
   trapezoidal integration alike. With VCTRL held through 100 ohm onto 10 pF, a share of C_c as
   on the chip, the node named moved to VCTRL. ``trtol = 1``, which the light-load bench uses for
   the same kind of stop, carried the 0.443 V run at tt through. Runs near the 5 uA level still
   stop now and then, at an edge or in the first step from the starting wavefront, so the bench
   reruns a stopped run with its step held to 1/20000 of the run and then 5 mV higher, and fails
   when all four attempts stop.

Block runs one after another
   The ``model`` bench ran its 25 or so block runs (stage at five frequencies, the ring at seven
   levels and against the pull-up, the amplifier at eight points, the shifters) one after
   another: 596 to 733 s a corner in CI on a clean clone of def2a6c, and the planted fault
   ``bit_shifter_pulldown_on_input`` reran the bench at three corners on two cores, which took
   22 minutes of the CI on b89eca4 after every other check had ended (that fault is now caught
   by ``bit_idle``, see "Bit shifter idle current"). The runs now go four at
   a time, each in an ngspice of its own on one thread, and the fits follow once all have ended;
   the ring's walk down VCTRL, whose runs follow one another, is then the longest part. At tt the
   command took 3 min 46 s of wall time with four at a time (``build/m_par4_tt``, 11 min of CPU
   beside other runs) and 4 min 46 s with three (``build/m_par_tt``), and every figure came out
   as before: 69.30 % at 20 uA, 59.18 % at 5 uA, 73.40 % at 1 mA, 89.2 mV of undershoot and
   35.8 degrees of loop margin.

Stage runs start from the transient fallback
   In CI on a clean clone of 427cc9b (``/tmp/ci5``) every stage run of the model at tt and ss
   found no DC operating point, since gmin and source stepping failed, and started from
   ngspice's transient fallback; at ff source stepping converged. The stage's figures are
   averaged over the last third of 24 periods, so the start only matters if it has not died
   away by then. The 6 MHz decks of tt and ss run for 48 periods and read over the same span
   48 periods late (``build/trials/stage_uic``, schematic) give the same figures. The output
   current is 476.96 uA against 476.95 uA in CI at tt, and 259.76 against 259.74 uA at ss. The
   input and driver currents agree within 0.02%. Started from zero (``uic``) the same long
   decks end at these values too, though they have not settled by the CI window. The fallback
   only sets where the switching begins, and the benches are unchanged.

Phase margin at 5 uA with AWAKE high (open)
   The model's loop gain gives 36 degrees of phase margin at 5 uA with AWAKE high at tt, against
   the 50 degrees of the loop-margin row (``build/model``, from the model). AWAKE triples gm, so
   the crossover moves to 6.4 kHz, well above the output pole at 1.5 kHz, while R_z falls by the
   same factor and the zero (1/(2 pi R_z C_c), about 10 kHz) stays above the crossover. The zero
   then adds 32 degrees, the output pole takes 77 and the sampling of the packets 9. With AWAKE
   low the margin at 5 uA is 62 degrees, and at ss it is 55 degrees with AWAKE high. A zero
   below the crossover needs a larger gm R_z at light load (about 1 rather than 0.43) or a
   smaller gain step with AWAKE at light load, and neither has been tried.

Layout core
-----------

The error amplifier, the trim DAC and the ring VCO are drawn by ``layout/core.py``, which places
the kit's PCells and draws each wire at coordinates that the script sets. ``make layout`` draws
them into ``build/layout_gds`` beside a copy of each schematic less its estimated wire loads, and
``make core`` then signs off ``signoff/error_amp.toml``, ``signoff/trim_dac.toml`` and
``signoff/ring_vco.toml`` (DRC in the kit's KLayout deck, LVS, capacitance extraction and each
cell's own bench at tt, ss and ff) and reruns the converter at one corner through
``signoff/hatchpump.toml``, where all three cells have their ``layout`` keys, so every bench there
simulates the controller core extracted.

The converter benches preset C_c and the soft-start node while they solve their operating point.
They name those nodes by the labels that the layout carries (``cct`` and ``ss``), which the
extracted netlist keeps, and no longer name the inner node of each cap_cmim, which extraction
renumbers. The inner node follows its top plate in the operating point, so only a start from
``uic`` needed it, and the load-step bench now starts from an operating point as the others do.
The picture ``doc/core_layout.png`` is written by ``layout/core_png.py`` from the drawn GDS files.

.. image:: core_layout.png

The figures below come from the extracted layouts, in the runs of ``make core`` under
``build/signoff/CELL``.

========== ========== ===== ===== ========= ==========================================================
Cell       Area       DRC   LVS   Wiring    Own row
========== ========== ===== ===== ========= ==========================================================
error_amp  114309 um2 clean match 2741 fF   phase margin at maximum bias: 119.3 (tt), 120.4 (ss), 118.2 (ff) deg
trim_dac   4975 um2   clean match 369 fF    mid-scale step error: -0.14 to 0.07 steps, 8 samples a corner
ring_vco   5551 um2   clean match 162 fF    f at VCTRL = VIN - 0.4 V: 41.4 (tt), 33.2 (ss), 48.1 (ff) MHz
========== ========== ===== ===== ========= ==========================================================

The error_amp row is from the CI run of ``.ci/run`` on a clean clone of commit 2e9e420, which drew
R_b and ordered the tracks (``build/signoff/error_amp`` of that clone); the amplifier grew from
109,920 um2 as R_b's gate copy XRD and XSC became 16 um tall, while the track order itself left
the outline unchanged (110,844 um2 with and without it, before R_b). The trim_dac row is from
its sign-off with the pull-downs on the bit sources (``build/trim_dac_pulldown``). Most of the
amplifier's wiring capacitance is the Metal5 plate under C_c, and most of the trim DAC's is
IREF_TRIM under the gate plate. The ring_vco row is from its sign-off with the ceiling
(``build/signoff/ring_vco``), where the top frequency is the ceiling's. The ring runs at 7.3 MHz (tt), 2.2 MHz (ss) and
16.6 MHz (ff) at VCTRL = 0.7 V. With a line current of 400 nA, one trim step is 1.08 to 1.10 nA
at ff, 1.22 to 1.25 nA at tt and 1.35 to 1.38 nA at ss over the mismatch samples, which is 1.07
to 1.39% of a tail unit.

Floor plans
~~~~~~~~~~~

The ring's 15 stages sit in one row beside MNC, with the first-stage load after stage 1 and the
calibration inverter and pass devices at the left end. The ceiling's devices sit in an NMOS row
and a PMOS row above the ring, placed as the amplifier's rows are, with C_Y above them, and its
nets come down to the ring's on Metal3 buses left of both. The 44 um reference PMOS sets the
cell's width.

The 47 trim units are rows of one 86 um gate plate. B0 sits at the centre, every other bit and the
fixed half-scale units are mirrored about it, and two dummy rows close each end. The dummies tie
drain and source to IREF_TRIM, the plate's own net, so the compare drops them as shorted devices
and the schematic needs no dummy lines.

The amplifier's drawing is seven rows of devices above C_c. Each row has a channel of Metal2 tracks, one a
net, and each terminal rises on Metal1 to its net's track. Nets that leave their channel run on
Metal3 buses along the left edge, where the ports are labelled. The input pair is one row in its
own well on TAIL, in the order MPN MPR MPS MPS MPR MPN with a dummy at each end. MN1 and MN2 are
16 pieces of 12.5 um in the order 1 2 2 1, and MN3 and MN4 are four pieces of 8 um in the order
3 4 4 3, each group closed by dummies on GND. C_c is six 75 um units in three columns, with the
bottom plates on one Metal5 plate and the top plates joined on TopMetal1. The core resistor RC is
20 straight segments of 28 um in series, which the compare merges into one.

Failures and fixes
~~~~~~~~~~~~~~~~~~

Estimated wire loads refused by LVS
   The compare refuses the schematics' ``cparasitic`` wire loads as elements that cannot be
   drawn. ``make core`` therefore compares each drawn cell with its schematic less those lines,
   written to ``build/layout_gds/CELL.spice``, because the extracted capacitance takes their place.

Well tie short of the tap
   In the first inverter trial the PMOS source strip ended 30 nm below the n-tap's metal, so the
   tap and the well formed a net of their own and LVS found the PMOS body off AVIN. Each strip now
   runs into the tap's metal.

N-tap too close to the well edge
   The tap PCell encloses its active area in NWell by 0.24 um, but inside thick oxide rule NW.e1
   asks for 0.62 um. The drawn NWell now reaches 0.62 um past each tap.

Trim dummies counted as a device
   The first dummy rows had source and drain on AVIN and their gate on the shared plate, so the
   compare kept them and found 17 device groups against 16. Tying all three terminals to IREF_TRIM
   keeps the plate whole and the row pitch even.

Gate extension off a narrow finger
   The PCell keeps the gate 30 nm further from the contacts when a finger is narrower than a
   contact, as in the 0.15 um start-up leaker, and the script drew its gate extension at the usual
   place, which left a notch (Gat.b) and poly close to the active area (Gat.d). The script now uses
   the PCell's spacing for such fingers.

Bent core resistor
   With 19 bends the resistor PCell drew one straight body 560 um long. RC is now drawn as straight
   segments joined on Metal1.

Amplifier rows wider than C_c
   The first floor plan put the boost reference and the pull-up source, 168 um and 143 um wide, in
   one row of 320 um, and the cell took 137,000 um2. Split over two rows, every row fits within
   the width of C_c and the cell takes 106,000 um2.

Converter rerun stopped by the bench's initial conditions (open)
   The converter bench presets C_c and the soft-start capacitor through the inner nodes of their
   schematic instances (``xdut.xamp.xcc.1`` and ``xdut.xamp.xcss.1``). The repaired amplifier has
   six C_c units, and an extracted netlist renames every instance, so with the extracted
   amplifier ngspice stopped on that line with ".ic syntax error". With those two terms left out,
   C_c starts discharged, VCTRL falls, the ring stops and VOUT collapses, so the run says nothing
   about the layout. A trial that preset the extracted units by their new instance names did not
   finish within the bench's 30 minutes at tt. The bench needs a preset that names nets only, or
   a start that charges C_c.
   Before the amplifier was drawn, ``make core`` reran the converter at tt and 1 mA with the
   extracted ring VCO and trim DAC and the amplifier's earlier schematic: VOUT 0.904 V, ripple
   11.4 mV, fsw 6.35 MHz and efficiency 74.1%.

VCO crossings missed at VIN/2
   The ring is starved from below only, so at VCTRL = 0.7 V its taps swing from about 1.27 V to
   2.24 V (tt) and never cross 1.1 V. The VCO bench takes each crossing at the middle of the
   tap's own swing.

VCO bench operating point by transient fallback
   While CAL_H stops the ring, MNC is off and the ring's source node floats, so the operating
   point was reached only by ngspice's transient fallback. The bench now ramps the supply from
   zero in 100 ns with ``uic`` and releases CAL_H at 200 ns.
