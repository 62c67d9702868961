* Converter held near its operating point

.include ../circuits/hatchpump.spice

* Supplies and reference
* Alone, the full circuit has no DC solution that ngspice finds, since VOUT has no DC path and the
* ring has no stable point, so the nodes that matter are held near their operating point while
* the deck solves it. Every other node (the bias core among them) then starts where it settles.
* The amplifier's nodes are named by the labels that its layout carries (cct, ss), so the same
* lines serve its schematic and its extracted netlist.
VPIN PVIN 0 {vdd}
VAIN AVIN 0 {vdd}
VDDL VDDL 0 {vlogic}
VREFS VREFS 0 {vref}
RREF VREFS VREF 10k

* Logic held static through its drivers' resistance
VT4 LT4 0 {t4*vlogic}
VT3 LT3 0 {t3*vlogic}
VT2 LT2 0 {t2*vlogic}
VT1 LT1 0 {t1*vlogic}
VT0 LT0 0 {t0*vlogic}
RT4 LT4 TRIM4 1k
RT3 LT3 TRIM3 1k
RT2 LT2 TRIM2 1k
RT1 LT1 TRIM1 1k
RT0 LT0 TRIM0 1k
RBST LBOOST BOOST 1k
* Hold the switches off until the supplies are up and the bias core runs
VHOLD LHOLD 0 pwl(0 {vlogic} {trelease} {vlogic} {trelease+0.2n} 0)
RHOLD LHOLD HOLD 1k
RCAL CAL 0 1k
RSOFT SOFT 0 1k
RPRE PRE 0 1k
CSENSE SENSE 0 5f

* Converter
XDUT PVIN AVIN VOUT 0 VREF VDDL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HOLD CAL BOOST SOFT PRE SENSE hatchpump

.ic v(VOUT)={vref} v(xdut.xtank.1)={vref} v(xdut.VCTRL)={vctrl0} v(xdut.xamp.cct)={vctrl0} v(xdut.xamp.ss)={vref+0.2}
.ic v(xdut.xpc1.topa)={vdd/2} v(xdut.xpc1.xca.1)={vdd/2} v(xdut.xpc1.topb)={vdd/2} v(xdut.xpc1.xcb.1)={vdd/2} v(xdut.xpc2.topa)={vdd/2} v(xdut.xpc2.xca.1)={vdd/2} v(xdut.xpc2.topb)={vdd/2} v(xdut.xpc2.xcb.1)={vdd/2}

* Start the ring with one wavefront, as it runs, rather than with every node at 0 V
.ic v(xdut.xvco.N1)={vdd} v(xdut.xvco.N2)=0 v(xdut.xvco.N3)={vdd} v(xdut.CLK1R)=0 v(xdut.xvco.N5)={vdd} v(xdut.xvco.N6)=0 v(xdut.xvco.N7)={vdd} v(xdut.xvco.N8)=0 v(xdut.xvco.N9)={vdd} v(xdut.xvco.N10)=0 v(xdut.xvco.N11)={vdd} v(xdut.CLK2R)=0 v(xdut.xvco.N13)={vdd} v(xdut.xvco.N14)=0 v(xdut.xvco.N15)={vdd}

* Solver options
* The isolbox's p-well diode (dinner) has a 5e5 ohm series resistance and no capacitance, and
* under gear its inner node stopped the 1 mA runs with "timestep too small" at tt and ff, also
* with a junction conductance of 1e-10 S. Trapezoidal integration carries them through.
.option method=trap reltol=1e-4 vntol=1e-5 abstol=1e-11 rshunt=1e12 gmin=1e-10
.save v(VOUT) v(xdut.VCTRL) v(xdut.CLK1) v(xdut.xpc1.bota) v(xdut.xpc1.botb) v(xdut.xpc2.bota) v(xdut.xpc2.botb) i(VPIN) i(VAIN) i(VDDL)
