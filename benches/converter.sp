* Converter at a fixed load

.param iload=1m trim=16 awake=0 vctrl0=0.68 tsettle=12u tmeas=4u
.param tstop={tsettle+tmeas} trelease=50n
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
VBST LBOOST 0 {awake*vlogic}
RT4 LT4 TRIM4 1k
RT3 LT3 TRIM3 1k
RT2 LT2 TRIM2 1k
RT1 LT1 TRIM1 1k
RT0 LT0 TRIM0 1k
RBST LBOOST BOOST 1k
* Hold the switches and the ring for the operating point, then release both
* VOUT has no DC path while the stage switches, and the ring has no stable point.
VHOLD LHOLD 0 pwl(0 {vlogic} {trelease} {vlogic} {trelease+0.2n} 0)
RHOLD LHOLD HOLD 1k
RCAL LHOLD CAL 1k
RSOFT SOFT 0 1k
RPRE PRE 0 1k
CSENSE SENSE 0 5f

* Converter and load
XDUT PVIN AVIN VOUT 0 VREF VDDL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HOLD CAL BOOST SOFT PRE SENSE hatchpump
ILOAD VOUT 0 pwl(0 0 {trelease} 0 {trelease+10n} {iload})

.ic v(VOUT)={vref} v(xdut.VCTRL)={vctrl0} v(xdut.xamp.CCT)={vctrl0}
.option method=gear reltol=1e-4
.save v(VOUT) v(xdut.VCTRL) v(xdut.CLK1) v(xdut.xpc1.bota) v(xdut.xpc1.botb) v(xdut.xpc2.bota) v(xdut.xpc2.botb) i(VPIN) i(VAIN) i(VDDL)
.tran 2n {tstop}

* Output
.meas tran vout_mean_v avg v(VOUT) from={tsettle} to={tstop}
.meas tran vout_pp pp v(VOUT) from={tsettle} to={tstop}
.meas tran ripple_pp_mv param='vout_pp*1e3'
.meas tran vctrl_v avg v(xdut.VCTRL) from={tsettle} to={tstop}

* Switching frequency over ten periods
.meas tran ten_periods trig v(xdut.CLK1) val={vdd/2} rise=1 td={tsettle} targ v(xdut.CLK1) val={vdd/2} rise=11 td={tsettle}
.meas tran fsw_hz param='10/ten_periods'

* Bottom plates
.meas tran bot1a min v(xdut.xpc1.bota) from={tsettle} to={tstop}
.meas tran bot1b min v(xdut.xpc1.botb) from={tsettle} to={tstop}
.meas tran bot2a min v(xdut.xpc2.bota) from={tsettle} to={tstop}
.meas tran bot2b min v(xdut.xpc2.botb) from={tsettle} to={tstop}
.meas tran bottom_min_v param='min(min(bot1a,bot1b),min(bot2a,bot2b))'

* Power and efficiency
.meas tran ipin avg i(VPIN) from={tsettle} to={tstop}
.meas tran iain avg i(VAIN) from={tsettle} to={tstop}
.meas tran iddl avg i(VDDL) from={tsettle} to={tstop}
.meas tran avin_ua param='-iain*1e6'
.meas tran pvin_ma param='-ipin*1e3'
.meas tran efficiency_pct param='100*vout_mean_v*iload/(-(ipin+iain)*vdd-iddl*vlogic)'
.end
