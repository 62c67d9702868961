* Converter at light load, controller current

.param iload=5u trim=16 awake=0 vctrl0={0.42-(vdd-2.2)*(0.71+0.19*(vdd-2.2))} tsettle=60u tmeas=150u tmax=3n
.param tstop={tsettle+tmeas} trelease=1u
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)} t2={floor(trim/4)-2*floor(trim/8)}
.param t1={floor(trim/2)-2*floor(trim/4)} t0={trim-2*floor(trim/2)}
.include converter_core.inc

* AWAKE and load
VBST LBOOST 0 {awake*vlogic}
ILOAD VOUT 0 pwl(0 0 {trelease} 0 {trelease+10n} {iload})

* Start from an operating point
* From uic the bias core and the amplifier start from 0 V, and VCTRL ran away 2 us after HOLD fell,
* so the window read a recovery. The operating point holds the initial conditions and solves the
* rest. gmin is the default 1e-12 rather than the core's 1e-10, so that junction shunts add
* nothing noticeable to the controller's current.
* With the default trtol of 7 the runs entered a switching edge with a whole step and then failed
* to converge at every shorter step, naming an isolbox diode on VOUT, so trtol is 1.
* Integrate by Gear, whose steps between packets may be longer
* The step limit sets nearly every step between the packets. By trapezoids the 5 uA run at tt
* stopped at 115.6 us in an isolbox diode at a 2 ns limit, and 1.5 ns ran. By Gear the 3 ns
* limit runs at every corner with 43 to 47% fewer points and the same figures (design notes,
* "Light-load runs by Gear").
.option gmin=1e-12 trtol=1 method=gear
.tran {tmax} {tstop}

* Operating point at the start
.meas tran op_vctrl_v find v(xdut.VCTRL) at=0
.meas tran op_vout_v find v(VOUT) at=0
.meas tran avin_start find i(VAIN) at=0
.meas tran op_avin_ua param='-avin_start*1e6'

* Switching frequency over three periods
.meas tran three_periods trig v(xdut.CLK1) val={vdd/2} rise=1 td={tsettle} targ v(xdut.CLK1) val={vdd/2} rise=4 td={tsettle}
.meas tran fsw_hz param='3/three_periods'

* Controller current once VCTRL has settled
.meas tran iain avg i(VAIN) from={tsettle} to={tstop}
.meas tran controller_ua param='-iain*1e6'
.meas tran iddl avg i(VDDL) from={tsettle} to={tstop}
.meas tran vddl_ua param='-iddl*1e6'
.meas tran vctrl_start avg v(xdut.VCTRL) from={tsettle-20u} to={tsettle}
.meas tran vctrl_v avg v(xdut.VCTRL) from={tstop-20u} to={tstop}
.meas tran vout_mean_v avg v(VOUT) from={tsettle} to={tstop}

* Window of the drift fit
.meas tran drift_from_s param='tsettle'
.meas tran drift_to_s param='tstop'
.meas tran clock_level_v param='vdd/2'

.control
run

* Keep the clock on the run's own time points for the step census
wrdata steps.txt v(xdut.CLK1)

* Hand VOUT and the clock to the drift fit
linearize v(VOUT) v(xdut.CLK1) v(xdut.VCTRL)
wrdata vout.txt v(VOUT)
wrdata clk1.txt v(xdut.CLK1)
wrdata vctrl.txt v(xdut.VCTRL)
rusage trantime traniter tranpoints accept rejected
quit
.endc
.end
