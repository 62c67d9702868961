* Soft start from the wait to RUN

* Controller timing at the 8 MHz bench clock, as in the parameters of hatchpump_ctrl
* Reset is released as VIN passes 2.0 V, and the wait lasts 41 cycles from there.
.param tramp=5u trst={tramp*2.0/vdd} tclk=125n twait={trst+41*tclk}
.param tsearch={twait+1u} tpre={twait+3*tclk} thold={tsearch+2*tclk}
.param trun={thold+56*tclk} tboost={trun+32*tclk} tend={thold+14u}
.param rload={vref/100u} t4=1 t3=0 t2=0 t1=0 t0=0
.include ../circuits/hatchpump.spice

* Supplies and reference, VIN ramped as in the start-up bench
VPIN PVIN 0 pwl(0 0 {tramp} {vdd})
VAIN AVIN 0 pwl(0 0 {tramp} {vdd})
VDDL VDDL 0 {vlogic}
VREFS VREFS 0 {vref}
RREF VREFS VREF 10k

* Trim code 16 through the drivers' resistance
VT4 LT4 0 {t4*vlogic}
VT3 LT3 0 {t3*vlogic}
VT2 LT2 0 {t2*vlogic}
VT1 LT1 0 {t1*vlogic}
VT0 LT0 0 {t0*vlogic}
RT4 LT4 TRIM4 200
RT3 LT3 TRIM3 200
RT2 LT2 TRIM2 200
RT1 LT1 TRIM1 200
RT0 LT0 TRIM0 200

* Controls through the drivers' resistance, one level per controller state
* The wait holds CAL, SOFT and BOOST high, a one-microsecond stand-in for the search leaves
* SOFT low and precharges VCTRL, PARK holds SOFT high with BOOST low, RAMP raises BOOST and
* drops HOLD, and RUN drops SOFT, with BOOST held for the settling count.
VHOLD LHOLD 0 pwl(0 {vlogic} {thold} {vlogic} {thold+0.2n} 0)
VCAL LCAL 0 pwl(0 {vlogic} {tsearch} {vlogic} {tsearch+0.2n} 0)
VSOFT LSOFT 0 pwl(0 {vlogic} {twait} {vlogic} {twait+0.2n} 0 {tsearch} 0 {tsearch+0.2n} {vlogic} {trun} {vlogic} {trun+0.2n} 0)
VBOOST LBOOST 0 pwl(0 {vlogic} {tsearch} {vlogic} {tsearch+0.2n} 0 {thold} 0 {thold+0.2n} {vlogic} {tboost} {vlogic} {tboost+0.2n} 0)
VPRE LPRE 0 pwl(0 0 {twait} 0 {twait+0.2n} {vlogic} {tpre} {vlogic} {tpre+0.2n} 0)
RHOLD LHOLD HOLD 200
RCAL LCAL CAL 200
RSOFT LSOFT SOFT 200
RBST LBOOST BOOST 200
RPRE LPRE PRE 200
CSENSE SENSE 0 5f

* Converter at 100 uA
XDUT PVIN AVIN VOUT 0 VREF VDDL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HOLD CAL BOOST SOFT PRE SENSE hatchpump
RLOAD VOUT 0 {rload}

* Solver options of the start-up bench
* Its co-simulation sets trtol to 1. With the default of 7 and trapezoidal integration this run
* stopped with "timestep too small" at an isolbox diode 3.8 us into the ramp (tt).
.option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11 rshunt=1e12 trtol=1
.save v(VOUT) v(xdut.VCTRL) v(xdut.xamp.cct) v(xdut.xamp.ss) v(VREF) v(HOLD) v(PRE)
.tran 1n {tend}

.control
set num_threads=1
run

* Times of the wait's end, of HOLD and of the end of the run
meas tran t_wait when v(PRE)=0.3 rise=1
meas tran t_hold when v(HOLD)=0.3 fall=1
let t_end = time[length(time)-1]
let t_final = t_end - 2u

* C_c at the end of the wait, VCTRL and C_c when HOLD falls
meas tran cct_wait_v find v(xdut.xamp.cct) at=$&t_wait
meas tran vctrl_hold_v find v(xdut.VCTRL) at=$&t_hold
meas tran cct_hold_v find v(xdut.xamp.cct) at=$&t_hold
meas tran ss_hold_v find v(xdut.xamp.ss) at=$&t_hold

* Time SS last sat more than 2% below VREF, from HOLD
let below = (v(xdut.xamp.ss) lt 0.98*v(VREF)) * (time gt t_hold) * time
let ss_2pct_us = (vecmax(below) - t_hold) * 1e6
echo "ss_2pct_us = $&ss_2pct_us"

* VOUT's final mean, ripple, highest value and overshoot
meas tran vout_final_v avg v(VOUT) from=$&t_final to=$&t_end
meas tran vout_pp_final_v pp v(VOUT) from=$&t_final to=$&t_end
meas tran vout_max_v max v(VOUT) from=$&t_hold to=$&t_end
let overshoot_mv = (vout_max_v - vout_final_v) * 1e3
echo "overshoot_mv = $&overshoot_mv"

* Last time VOUT was outside 2% of its final mean, from HOLD
let outside = (abs(v(VOUT) - vout_final_v) gt 0.02*vout_final_v) * (time gt t_hold) * time
let settle_us = (vecmax(outside) - t_hold) * 1e6
echo "settle_us = $&settle_us"

* Level of SS above VREF at the end
meas tran ss_end_v find v(xdut.xamp.ss) at=$&t_final
meas tran vref_end_v find v(VREF) at=$&t_final
let ss_over_vref_v = ss_end_v - vref_end_v
echo "ss_over_vref_v = $&ss_over_vref_v"

linearize v(VOUT) v(xdut.VCTRL) v(xdut.xamp.cct) v(xdut.xamp.ss)
wrdata soft_start.txt v(VOUT) v(xdut.VCTRL) v(xdut.xamp.cct) v(xdut.xamp.ss)
rusage trantime tranpoints
quit
.endc
.end
