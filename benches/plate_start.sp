* Bottom plates on the first packets

.param trim=16 iload=100u vout0=0.05 vctrl0=0.64 trelease=1u tstop=6u tmax=0.5n
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)} t2={floor(trim/4)-2*floor(trim/8)}
.param t1={floor(trim/2)-2*floor(trim/4)} t0={trim-2*floor(trim/2)}

.include ../circuits/hatchpump.spice

* Supplies and reference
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
RBST BOOST 0 1k
VHOLD LHOLD 0 pwl(0 {vlogic} {trelease} {vlogic} {trelease+0.2n} 0)
RHOLD LHOLD HOLD 1k
RCAL CAL 0 1k
RSOFT SOFT 0 1k
RPRE PRE 0 1k
CSENSE SENSE 0 5f

* Converter and load
XDUT PVIN AVIN VOUT 0 VREF VDDL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HOLD CAL BOOST SOFT PRE SENSE hatchpump
ILOAD VOUT 0 {iload}

* Start with the output and the flying halves empty
* VCTRL and C_c start where the ring runs at a few MHz, and the soft-start node above VREF, so
* nothing but the stage limits the first packets.
.ic v(VOUT)={vout0} v(xdut.xtank.1)={vout0} v(xdut.VCTRL)={vctrl0} v(xdut.xamp.cct)={vctrl0} v(xdut.xamp.ss)={vref+0.2}
.ic v(xdut.xpc1.topa)={vout0} v(xdut.xpc1.xca.1)={vout0} v(xdut.xpc1.topb)={vout0} v(xdut.xpc1.xcb.1)={vout0} v(xdut.xpc2.topa)={vout0} v(xdut.xpc2.xca.1)={vout0} v(xdut.xpc2.topb)={vout0} v(xdut.xpc2.xcb.1)={vout0}
.ic v(xdut.xvco.N1)={vdd} v(xdut.xvco.N2)=0 v(xdut.xvco.N3)={vdd} v(xdut.CLK1R)=0 v(xdut.xvco.N5)={vdd} v(xdut.xvco.N6)=0 v(xdut.xvco.N7)={vdd} v(xdut.xvco.N8)=0 v(xdut.xvco.N9)={vdd} v(xdut.xvco.N10)=0 v(xdut.xvco.N11)={vdd} v(xdut.CLK2R)=0 v(xdut.xvco.N13)={vdd} v(xdut.xvco.N14)=0 v(xdut.xvco.N15)={vdd}

* Solver options of the converter bench
.option method=trap reltol=3e-4 vntol=1e-5 abstol=1e-11 rshunt=1e12 gmin=1e-10 klu
.save v(VOUT) v(xdut.VCTRL) v(xdut.CLK1) v(xdut.HOLD_H) v(xdut.xpc1.bota) v(xdut.xpc1.botb) v(xdut.xpc2.bota) v(xdut.xpc2.botb) v(xdut.G12A) v(xdut.G14A) v(xdut.xpd1.ENB) i(VPIN)
.tran {tmax} {tstop}

* Lowest bottom plate after HOLD falls
.meas tran bot1a min v(xdut.xpc1.bota) from={trelease} to={tstop}
.meas tran bot1b min v(xdut.xpc1.botb) from={trelease} to={tstop}
.meas tran bot2a min v(xdut.xpc2.bota) from={trelease} to={tstop}
.meas tran bot2b min v(xdut.xpc2.botb) from={trelease} to={tstop}
.meas tran bottom_min_v param='min(min(bot1a,bot1b),min(bot2a,bot2b))'

* Input peak, output and clock
.meas tran ipin_min min i(VPIN) from={trelease} to={tstop}
.meas tran pvin_peak_ma param='-ipin_min*1e3'
.meas tran vout_end_v find v(VOUT) at={tstop}
.meas tran vctrl_end_v find v(xdut.VCTRL) at={tstop}

* End of S2's weak pull-up after HOLD falls
.meas tran strong_at when v(xdut.xpd1.ENB)={vdd/2} fall=1
.meas tran weak_us param='(strong_at-trelease)*1e6'
.meas tran two_periods trig v(xdut.CLK1) val={vdd/2} rise=1 td={trelease} targ v(xdut.CLK1) val={vdd/2} rise=3 td={trelease}
.meas tran fsw_start_hz param='2/two_periods'

.control
set num_threads=1
run
wrdata plates.txt v(VOUT) v(xdut.xpc1.bota) v(xdut.xpc1.botb) v(xdut.xpc2.bota) v(xdut.xpc2.botb) i(VPIN) v(xdut.G12A) v(xdut.G14A)
rusage trantime tranpoints
quit
.endc
.end
