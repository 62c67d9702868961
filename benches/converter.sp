* Converter at a fixed load

* Start VCTRL where the 1 mA runs settle at tt, ss and ff, fitted in VIN
.param iload=1m trim=16 awake=0 vctrl0={0.688-(vdd-2.2)*(0.7235-0.2825*(vdd-2.2))} tsettle=12u tmeas=4u tmax=0.5n
.param tstop={tsettle+tmeas} trelease=1u
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)} t2={floor(trim/4)-2*floor(trim/8)}
.param t1={floor(trim/2)-2*floor(trim/4)} t0={trim-2*floor(trim/2)}
.include converter_core.inc

* Relax the step control and factor with KLU
* The run spends its steps on the phase drivers' edges. reltol = 3e-4 saves about 27% of the
* Newton iterations with every figure held, while 1e-3 deepened the bottom-plate dip at ss by
* 23 mV (design notes, "Steps spent at the phase-driver edges"). The 0.5 ns limit stays.
.option reltol=3e-4 klu

* AWAKE and load
VBST LBOOST 0 {awake*vlogic}
ILOAD VOUT 0 pwl(0 0 {trelease} 0 {trelease+10n} {iload})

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

* Window of the drift fit
.meas tran drift_from_s param='tsettle'
.meas tran drift_to_s param='tstop'
.meas tran clock_level_v param='vdd/2'

* Start from an operating point
* From uic the amplifier's bias starts from 0 V, VCTRL fell 90 mV in the first microsecond and
* VOUT dipped to 0.77 V, so the window still read the loop's slow recovery at ss and ff.
.tran {tmax} {tstop}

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
