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

Converter bench
---------------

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

Layout core
-----------

The error amplifier, the trim DAC and the ring VCO are drawn by ``layout/core.py``, which places
the kit's PCells and draws each wire at coordinates that the script sets. ``make core`` draws all
three into ``build/layout_gds``, signs off ``signoff/error_amp.toml``, ``signoff/trim_dac.toml``
and ``signoff/ring_vco.toml`` (DRC in the kit's KLayout deck, LVS, capacitance extraction and
each cell's own bench at tt, ss and ff), and then reruns the converter at one corner through
``signoff/hatchpump.toml``. That last step fails unless the main configuration gives the drawn
cells their ``layout`` keys. The amplifier is drawn from its first repaired schematic.
The picture ``doc/core_layout.png`` is written by ``layout/core_png.py`` from the drawn GDS files.

.. image:: core_layout.png

The figures below come from the extracted layouts, in the runs of ``make core`` under
``build/signoff/CELL``.

========== ========== ===== ===== ========= ==========================================================
Cell       Area       DRC   LVS   Wiring    Own row
========== ========== ===== ===== ========= ==========================================================
error_amp  106206 um2 clean match 2850 fF   phase margin at maximum bias: 120 (tt), 121 (ss), 119 (ff) deg
trim_dac   4975 um2   clean match 367 fF    mid-scale step error: -0.11 to 0.12 steps, 8 samples a corner
ring_vco   535 um2    clean match 31 fF     f at VCTRL = VIN - 0.4 V: 189 (tt), 149 (ss), 215 (ff) MHz
========== ========== ===== ===== ========= ==========================================================

Most of the amplifier's wiring capacitance is the Metal5 plate under C_c, and most of the trim
DAC's is IREF_TRIM under the gate plate. The amplifier's unity-gain frequency at maximum bias is
82 kHz (tt), 50 kHz (ss) and 117 kHz (ff). The ring runs at 7.3 MHz (tt), 2.2 MHz (ss) and
16.6 MHz (ff) at VCTRL = 0.7 V. With a line current of 400 nA, one trim step is 1.08 to 1.10 nA
at ff, 1.22 to 1.25 nA at tt and 1.35 to 1.38 nA at ss over the mismatch samples, which is 1.07
to 1.39% of a tail unit.

Floor plans
~~~~~~~~~~~

The ring's 15 stages sit in one row beside MNC, with the first-stage load after stage 1 and the
calibration inverter and pass devices at the left end.

The 47 trim units are rows of one 86 um gate plate. B0 sits at the centre, every other bit and the
fixed half-scale units are mirrored about it, and two dummy rows close each end. The dummies tie
drain and source to IREF_TRIM, the plate's own net, so the compare drops them as shorted devices
and the schematic needs no dummy lines.

The amplifier is seven rows of devices above C_c. Each row has a channel of Metal2 tracks, one a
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
