* Start-up into a 1 mA load

* Sequence and clock
* VIN reaches 2.0 V at t0, when reset is released. The run ends 19.5 us later, and the level is
* the mean VOUT from 0.5 us after READY to that end.
.param tramp=2u t0={tramp*2.0/vdd} tend={t0+19.5u}
.param tclock=125n
* A 1 ns step limit stopped the run at VREF with "timestep too small" 7.65 us in, with slow
* devices on 2.0 V at 85 C; 0.8 ns ran to the end.
.param rload=900 tmax=0.8n
.include ../circuits/hatchpump.spice

* Supplies and reference
VPIN PVIN 0 pwl(0 0 {tramp} {vdd})
VAIN AVIN 0 pwl(0 0 {tramp} {vdd})
VDDL VDDL 0 {vlogic}
VREFS VREFS 0 {vref}
RREF VREFS VREF 10k

* Calibration clock, reset and AWAKE through their drivers
VCK CKS 0 pulse(0 {vlogic} 20n 1n 1n {tclock/2-1n} {tclock})
VRST RSTS 0 pwl(0 0 {t0} 0 {t0+1n} {vlogic})
VAW AWS 0 0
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

* Converter into 900 ohm
XDUT PVIN AVIN VOUT 0 VREF VDDL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HOLD CAL BOOST SOFT PRE SENSE hatchpump
RLOAD VOUT 0 {rload}

* Relax the step control and factor with KLU
* Trapezoids stopped the calibration with "timestep too small" at VREF, and a change to them
* when HOLD fell stopped the ff run in an isolbox diode (design notes, "Start-up run time").
.option method=gear reltol=3e-4 vntol=1e-5 abstol=1e-11 rshunt=1e12 klu
.save v(VOUT) v(xdut.VCTRL) v(PVIN) i(VPIN) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(READY) v(FAULT) v(HOLD) v(RSTN)
.save v(xdut.xpc1.bota) v(xdut.xpc1.botb) v(xdut.xpc2.bota) v(xdut.xpc2.botb)
* Limit the step to 1 ns
* Larger limits stopped runs with "timestep too small" at VREF in the ramp or the calibration,
* or in an isolbox's p-well diode after HOLD fell.
.tran {tmax} {tend}

* Times and levels for the control block
.csparam t0={t0}
.csparam tend={tend}
.csparam vhalf={vlogic/2}

.control
* Keep xtrtol at 2, as the start-up bench does
set xtrtol=2
run

* Sequence
meas tran hold_fall_s when v(HOLD)=$&vhalf fall=1
meas tran ready_s when v(READY)=$&vhalf rise=1
let hold_fall_us = (hold_fall_s - t0)*1e6
let ready_us = (ready_s - t0)*1e6
print hold_fall_us ready_us

* Level from 0.5 us after READY to the end
let from = ready_s + 0.5u
meas tran vout_mean_v avg v(VOUT) from=$&from to=$&tend
meas tran vout_low_v min v(VOUT) from=$&from to=$&tend
meas tran vctrl_mean_v avg v(xdut.VCTRL) from=$&from to=$&tend
meas tran vctrl_max_v max v(xdut.VCTRL) from=$&from to=$&tend

* Input peak and bottom plates from reset
meas tran ipvin_peak min i(VPIN) from=$&t0 to=$&tend
let pvin_peak_ma = -ipvin_peak*1e3
meas tran bot1a min v(xdut.xpc1.bota) from=$&t0 to=$&tend
meas tran bot1b min v(xdut.xpc1.botb) from=$&t0 to=$&tend
meas tran bot2a min v(xdut.xpc2.bota) from=$&t0 to=$&tend
meas tran bot2b min v(xdut.xpc2.botb) from=$&t0 to=$&tend
let bottom_min_v = min(min(bot1a, bot1b), min(bot2a, bot2b))
print pvin_peak_ma bottom_min_v

* Keep VOUT and VCTRL for reading the waveform
linearize v(VOUT) v(xdut.VCTRL)
wrdata vout.txt v(VOUT)
wrdata vctrl.txt v(xdut.VCTRL)
rusage trantime traniter tranpoints accept rejected
quit
.endc
.end
