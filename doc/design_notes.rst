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

Slew boost idles or fights itself
   The detector's narrow sink devices conduct about 1.5 times what their size ratio says, so at the
   present sizes the boost never fires (about 3 uA into C_c at 50 mV of error), and with lighter
   sinks the pull-up and pull-down fought and the phase margin at ff fell to -65 degrees. The idle
   sizes are kept and the boost is open; the fix is to build the sinks and the tail from repeated
   units of their reference devices.
