* Converter at 1 mA after calibration

* Trim code from the start-up run, and AWAKE high as after the start-up's step to 1 mA
* The window starts once VOUT has settled from the operating point; the drift fit over it
* shows whether it has.
.param trim=16
.param iload=1m awake=1 vctrl0={0.688-(vdd-2.2)*(0.7235-0.2825*(vdd-2.2))} tsettle=3u tmeas=1.5u tmax=0.5n
.param tstop={tsettle+tmeas} trelease=1u
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)} t2={floor(trim/4)-2*floor(trim/8)}
.param t1={floor(trim/2)-2*floor(trim/4)} t0={trim-2*floor(trim/2)}
.include converter_core.inc

* Relax the step control and factor with KLU
* This run gives the level at the code that each mismatch sample latched. At reltol = 1e-3
* rather than the converter bench's 3e-4 the tt sample 2 run read its level 0.07 mV higher, its
* drift 0.002 mV/us higher and its lowest plate 0.45 mV lower, in 27% fewer iterations (design
* notes, "Level runs at reltol 1e-3").
.option reltol=1e-3 klu

* AWAKE and load, on from the operating point
VBST LBOOST 0 {awake*vlogic}
ILOAD VOUT 0 {iload}

* Start the flying halves near their mean charge
.ic v(xdut.xpc1.bota)=0 v(xdut.xpc1.botb)=0 v(xdut.xpc2.bota)=0 v(xdut.xpc2.botb)=0

* Level at 1 mA
.meas tran vout_1m_v avg v(VOUT) from={tsettle} to={tstop}
.meas tran vctrl_1m_v avg v(xdut.VCTRL) from={tsettle} to={tstop}

* Bottom plates from the release of HOLD
.meas tran bot1a min v(xdut.xpc1.bota) from={trelease} to={tstop}
.meas tran bot1b min v(xdut.xpc1.botb) from={trelease} to={tstop}
.meas tran bot2a min v(xdut.xpc2.bota) from={trelease} to={tstop}
.meas tran bot2b min v(xdut.xpc2.botb) from={trelease} to={tstop}
.meas tran level_bottom_min_v param='min(min(bot1a,bot1b),min(bot2a,bot2b))'

* Window of the drift fit
.meas tran drift_from_s param='tsettle'
.meas tran drift_to_s param='tstop'
.meas tran clock_level_v param='vdd/2'

.tran {tmax} {tstop}

.control
* Release HOLD before the operating point
* The phase drivers keep S2's pull-up weak for about 3 us after HOLD falls, which a release
* at 1 us would put inside the window.
alter @vhold[pwl] = [ 0 0 1 0 ]
run

* Hand VOUT and the clock to the drift fit
linearize v(VOUT) v(xdut.CLK1)
wrdata vout_1m.txt v(VOUT)
wrdata clk1_1m.txt v(xdut.CLK1)
echo phase level
rusage trantime traniter tranpoints accept rejected
quit
.endc
.end
