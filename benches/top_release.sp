* Converter released from the top of the VCTRL range at 1 mA

* The run starts in RUN with AWAKE high, as right after the soft start, and 900 ohm on VOUT. For
* the first microsecond the bench pushes more current into VCTRL than the amplifier's boost can,
* which holds VCTRL at the top of its range, as a ramp that carried VCTRL up while VOUT lagged
* would. A ring that can run past the stage's current peak leaves VOUT low and the boost holds
* VCTRL at the top once the push ends.
.param trim=16 vctrl0={0.688-(vdd-2.2)*(0.7235-0.2825*(vdd-2.2))} rload=900 tmax=0.5n trelease=1u
.param tpush=1u ipush=100u awake=1 tsettle=5u tmeas=2u tstop={tsettle+tmeas}
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)} t2={floor(trim/4)-2*floor(trim/8)}
.param t1={floor(trim/2)-2*floor(trim/4)} t0={trim-2*floor(trim/2)}
.include converter_core.inc

* Relax the step control and factor with KLU, as the converter bench does
.option reltol=3e-4 klu

* AWAKE, the load on from the operating point, and the push on VCTRL
VBST LBOOST 0 {awake*vlogic}
RLOAD VOUT 0 {rload}
IPUSH AVIN xdut.VCTRL pwl(0 {ipush} {tpush} {ipush} {tpush+10n} 0)

* Start the flying halves near their mean charge
.ic v(xdut.xpc1.bota)=0 v(xdut.xpc1.botb)=0 v(xdut.xpc2.bota)=0 v(xdut.xpc2.botb)=0

* VCTRL under the push
.meas tran vctrl_push_v find v(xdut.VCTRL) at={tpush}
.meas tran vout_push_v find v(VOUT) at={tpush}

* Level after the release
.meas tran vout_mean_v avg v(VOUT) from={tsettle} to={tstop}
.meas tran vctrl_mean_v avg v(xdut.VCTRL) from={tsettle} to={tstop}
.meas tran vctrl_late_max_v max v(xdut.VCTRL) from={tsettle} to={tstop}
.meas tran vout_min_v min v(VOUT) from={tpush} to={tstop}
.meas tran ten_periods trig v(xdut.CLK1) val={vdd/2} rise=1 td={tsettle} targ v(xdut.CLK1) val={vdd/2} rise=11 td={tsettle}
.meas tran fsw_hz param='10/ten_periods'

* Bottom plates through the release
.meas tran bot1a min v(xdut.xpc1.bota) from=0 to={tstop}
.meas tran bot1b min v(xdut.xpc1.botb) from=0 to={tstop}
.meas tran bot2a min v(xdut.xpc2.bota) from=0 to={tstop}
.meas tran bot2b min v(xdut.xpc2.botb) from=0 to={tstop}
.meas tran bottom_min_v param='min(min(bot1a,bot1b),min(bot2a,bot2b))'

* Window of the drift fit
.meas tran drift_from_s param='tsettle'
.meas tran drift_to_s param='tstop'
.meas tran clock_level_v param='vdd/2'

.tran {tmax} {tstop}

.control
set num_threads=1

* Release HOLD before the operating point, so the run starts in RUN
alter @vhold[pwl] = [ 0 0 1 0 ]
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
