* Start-up with calibration and soft start

.param tramp=5u t0={tramp*2.0/vdd} tawake={t0+27u} tstep={t0+29u} tend={tstep+9u}
.param rload={vref/100u}
.include ../circuits/hatchpump.spice

* Supplies and reference
VPIN PVIN 0 pwl(0 0 {tramp} {vdd})
VAIN AVIN 0 pwl(0 0 {tramp} {vdd})
VDDL VDDL 0 {vlogic}
VREFS VREFS 0 {vref}
RREF VREFS VREF 10k

* Calibration clock, reset and AWAKE through their drivers
VCK CKS 0 pulse(0 {vlogic} 20n 1n 1n 61.5n 125n)
VRST RSTS 0 pwl(0 0 {t0} 0 {t0+1n} {vlogic})
VAW AWS 0 pwl(0 0 {tawake} 0 {tawake+1n} {vlogic})
RCK CKS CK 1k
RRST RSTS RSTN 1k
RAW AWS AW 1k
CCK CK 0 5f
CRST RSTN 0 5f
CAW AW 0 5f

* Controller in Icarus
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hatchpump_ctrl.vvp"]
* Read each input at one threshold
* Between two thresholds the bridge gives an unknown, and Verilog counts 0 to X and X to 1 as
* two rising edges, so the controller ran at twice the clock rate.
.model tolog adc_bridge in_low={0.5*vlogic} in_high={0.5*vlogic} rise_delay=50p fall_delay=50p
.model toana dac_bridge out_low=0 out_high={vlogic} t_rise=0.2n t_fall=0.2n
ABRIN [CK RSTN AW SENSE] [DCK DRSTN DAW DSENSE] tolog
ACTRL [DCK DRSTN DAW DSENSE] [DT4 DT3 DT2 DT1 DT0 DHOLD DCAL DBOOST DSOFT DPRE DREADY DFAULT] ctrl
ABROUT [DT4 DT3 DT2 DT1 DT0 DHOLD DCAL DBOOST DSOFT DPRE DREADY DFAULT] [LT4 LT3 LT2 LT1 LT0 LHOLD LCAL LBOOST LSOFT LPRE READY FAULT] toana
RT4 LT4 TRIM4 200
RT3 LT3 TRIM3 200
RT2 LT2 TRIM2 200
RT1 LT1 TRIM1 200
RT0 LT0 TRIM0 200
RHOLD LHOLD HOLD 200
RCAL LCAL CAL 200
RBST LBOOST BOOST 200
RSOFT LSOFT SOFT 200
RPRE LPRE PRE 200
CREADY READY 0 5f
CFAULT FAULT 0 5f

* Converter, 100 uA then a step to 1 mA
XDUT PVIN AVIN VOUT 0 VREF VDDL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HOLD CAL BOOST SOFT PRE SENSE hatchpump
RLOAD VOUT 0 {rload}
ISTEP VOUT 0 pwl(0 0 {tstep} 0 {tstep+10n} {1m-100u})

.option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11 rshunt=1e12
.save v(VOUT) v(xdut.VCTRL) v(PVIN) i(VPIN) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(READY) v(FAULT)
.save v(xdut.xpc1.bota) v(xdut.xpc1.botb) v(xdut.xpc2.bota) v(xdut.xpc2.botb)
.tran 1n {tend}

* Final trim code and flags
.meas tran b4 find v(TRIM4) at={tend-10n}
.meas tran b3 find v(TRIM3) at={tend-10n}
.meas tran b2 find v(TRIM2) at={tend-10n}
.meas tran b1 find v(TRIM1) at={tend-10n}
.meas tran b0 find v(TRIM0) at={tend-10n}
.meas tran trim_code param='16*(b4>vlogic/2?1:0)+8*(b3>vlogic/2?1:0)+4*(b2>vlogic/2?1:0)+2*(b1>vlogic/2?1:0)+(b0>vlogic/2?1:0)'
.meas tran fault_v find v(FAULT) at={tend-10n}
.meas tran ready_s when v(READY)={vlogic/2} rise=1

* Load step and the 1 mA level
.meas tran vout_1m_v avg v(VOUT) from={tstep+6u} to={tend}
.meas tran vout_max_v max v(VOUT) from={t0} to={tstep}
.meas tran ipvin_peak min i(VPIN) from={t0} to={tend}
.meas tran pvin_peak_ma param='-ipvin_peak*1e3'
.meas tran bot1a min v(xdut.xpc1.bota) from={t0} to={tend}
.meas tran bot1b min v(xdut.xpc1.botb) from={t0} to={tend}
.meas tran bot2a min v(xdut.xpc2.bota) from={t0} to={tend}
.meas tran bot2b min v(xdut.xpc2.botb) from={t0} to={tend}
.meas tran bottom_min_v param='min(min(bot1a,bot1b),min(bot2a,bot2b))'

* Times for the settling measurement
.meas tran t0_s param='t0'
.meas tran tawake_s param='tawake'

.control
run

* Hand the output record to the settling measurement
linearize v(VOUT)
wrdata vout.txt v(VOUT)

* Stop here, since batch mode would otherwise run the deck a second time
quit
.endc
.end
