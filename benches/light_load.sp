* Converter at light load, controller current

.param iload=5u trim=16 vctrl0=0.3 tsettle=300u tmeas=200u
.param tstop={tsettle+tmeas}
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)} t2={floor(trim/4)-2*floor(trim/8)}
.param t1={floor(trim/2)-2*floor(trim/4)} t0={trim-2*floor(trim/2)}
.include ../circuits/hatchpump.spice

* Supplies and reference
VPIN PVIN 0 {vdd}
VAIN AVIN 0 {vdd}
VDDL VDDL 0 {vlogic}
VREFS VREFS 0 {vref}
RREF VREFS VREF 10k

* Logic held static, AWAKE low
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
RHOLD HOLD 0 1k
RCAL CAL 0 1k
RSOFT SOFT 0 1k
RPRE PRE 0 1k
CSENSE SENSE 0 5f

* Converter and load
XDUT PVIN AVIN VOUT 0 VREF VDDL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HOLD CAL BOOST SOFT PRE SENSE hatchpump
ILOAD VOUT 0 {iload}

.ic v(VOUT)={vref} v(xdut.VCTRL)={vctrl0}
.save v(VOUT) v(xdut.VCTRL) v(xdut.CLK1) i(VPIN) i(VAIN) i(VDDL)
.tran 20n {tstop}

* Switching frequency over three periods
.meas tran three_periods trig v(xdut.CLK1) val={vdd/2} rise=1 td={tsettle} targ v(xdut.CLK1) val={vdd/2} rise=4 td={tsettle}
.meas tran fsw_hz param='3/three_periods'

* Controller current once VCTRL has settled
.meas tran iain avg i(VAIN) from={tsettle} to={tstop}
.meas tran controller_ua param='-iain*1e6'
.meas tran iddl avg i(VDDL) from={tsettle} to={tstop}
.meas tran vddl_ua param='-iddl*1e6'
.meas tran vctrl_start avg v(xdut.VCTRL) from={tsettle-50u} to={tsettle}
.meas tran vctrl_v avg v(xdut.VCTRL) from={tstop-50u} to={tstop}
.meas tran vout_mean_v avg v(VOUT) from={tsettle} to={tstop}
.meas tran ipin avg i(VPIN) from={tsettle} to={tstop}
.meas tran efficiency_pct param='100*vout_mean_v*iload/(-(ipin+iain)*vdd-iddl*vlogic)'
.end
