* Start-up with calibration and soft start

* Sequence and clock
* The run ends once the settling window has been taken. The level at 1 mA comes from a converter
* run at the calibrated code, which settles sooner than the start-up's own step to 1 mA.
.param tramp=5u
.param tsettle=27u
.param t0={tramp*2.0/vdd} tawake={t0+tsettle} tend={tawake+20n}
.param tclock=125n
.param rload={vref/100u}
* A mismatch sample needs only the code, which the sequence holds once HOLD falls, so its runs
* set settle to 0 and end there
.param settle=1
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

* Converter at 100 uA
XDUT PVIN AVIN VOUT 0 VREF VDDL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HOLD CAL BOOST SOFT PRE SENSE hatchpump
RLOAD VOUT 0 {rload}

* Integrate by Gear and factor with KLU
* Trapezoids stopped the calibration with "timestep too small" at VREF, and a change to them
* when HOLD fell stopped the ff run in an isolbox diode (design notes, "Start-up run time").
* reltol = 3e-4 stopped the calibration at VREF 6 ns after the first bit's decision at tt and
* ff, and 1e-4 runs through it at about the same CPU (design notes, "Calibration stopped at
* VREF").
.option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11 rshunt=1e12 klu
.save v(VOUT) v(xdut.VCTRL) v(PVIN) i(VPIN) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(READY) v(FAULT) v(HOLD) v(RSTN)
.save v(xdut.xpc1.bota) v(xdut.xpc1.botb) v(xdut.xpc2.bota) v(xdut.xpc2.botb)
* Limit the step to 1 ns
* Larger limits stopped runs with "timestep too small" at VREF in the ramp or the calibration,
* or in an isolbox's p-well diode after HOLD fell.
.tran 1n {tend}

* Times and levels for the control block
.csparam t0={t0}
.csparam tawake={tawake}
.csparam tend={tend}
.csparam vhalf={vlogic/2}
.csparam settle={settle}

.control
* Take the CPU time at the end of each phase
* The stops follow reset and HOLD, whose times move with the sequence. ngspice evaluates the
* deck's .meas lines at every stop, so the figures are measured here, once the run has ended.
set xtrtol=2

stop when v(RSTN) > 0.5
run
echo phase ramp
rusage trantime traniter tranpoints accept rejected
* End the run where a phase stopped short of its stop, since resume would start the transient
* again from 0 with the controller's Icarus already finished
let last = length(time) - 1
if v(RSTN)[last] < 0.5
  echo error: the ramp ended before reset was released
  print time[last]
  quit
end
delete all
stop when v(HOLD) < 0.5
resume
echo phase calibration
rusage trantime traniter tranpoints accept rejected
let last = length(time) - 1
if v(HOLD)[last] > 0.5
  echo error: the calibration ended before HOLD fell
  print time[last]
  quit
end

* Read the code and the fault flag where HOLD fell, and end a run without the settling
if settle < 0.5
  let late = time[last] - 1e-9
  meas tran b4 find v(TRIM4) at=$&late
  meas tran b3 find v(TRIM3) at=$&late
  meas tran b2 find v(TRIM2) at=$&late
  meas tran b1 find v(TRIM1) at=$&late
  meas tran b0 find v(TRIM0) at=$&late
  meas tran fault_v find v(FAULT) at=$&late
  echo the run ends where HOLD fell, without the settling
  quit
end
delete all
resume
echo phase settling
rusage trantime traniter tranpoints accept rejected

* Final trim bits and flags
let late = tend-10n
meas tran b4 find v(TRIM4) at=$&late
meas tran b3 find v(TRIM3) at=$&late
meas tran b2 find v(TRIM2) at=$&late
meas tran b1 find v(TRIM1) at=$&late
meas tran b0 find v(TRIM0) at=$&late
meas tran fault_v find v(FAULT) at=$&late
meas tran hold_fall_s when v(HOLD)=$&vhalf fall=1
meas tran vctrl_hold_v find v(xdut.VCTRL) when v(HOLD)=$&vhalf fall=1

* Start-up peaks and bottom plates
meas tran vout_max_v max v(VOUT) from=$&t0 to=$&tend
meas tran ipvin_peak min i(VPIN) from=$&t0 to=$&tend
meas tran bot1a min v(xdut.xpc1.bota) from=$&t0 to=$&tend
meas tran bot1b min v(xdut.xpc1.botb) from=$&t0 to=$&tend
meas tran bot2a min v(xdut.xpc2.bota) from=$&t0 to=$&tend
meas tran bot2b min v(xdut.xpc2.botb) from=$&t0 to=$&tend
let t0_s = t0
let tawake_s = tawake
print t0_s tawake_s

* Hand the output record to the settling measurement
linearize v(VOUT)
wrdata vout.txt v(VOUT)

* Stop here, since batch mode would otherwise run the deck a second time
quit
.endc
.end
