* Error amplifier open loop

.param vtarget=0.15 boost=0

* Supplies and reference
VAVIN AVIN 0 {vdd}
VREFS REFS 0 {vref}
RREF REFS VREF 1k

* Controls through the shifter output resistance
VBOOST BOOSTS 0 {boost*vdd}
RBOOST BOOSTS BOOST_H 10k
RCAL CAL_H 0 10k
RSOFT SOFT_H 0 10k

* Trim code 10000
RT4 AVIN T4_H 10k
RT3 T3_H 0 10k
RT2 T2_H 0 10k
RT1 T1_H 0 10k
RT0 T0_H 0 10k

* DC servo on VCTRL
* LSERVO passes DC only, so VOUT carries VREF plus the VCTRL error at DC and the AC
* stimulus alone above a few microhertz.
LSERVO VCTRL FILT 1e9
CSERVO FILT 0 1
ESERVO SRV 0 FILT TGT 1
VTGT TGT 0 {vtarget-vref}
VSTIM SRV STIM dc 0 ac 1
RSTIM STIM VOUT 1k

* Gate loads on VCTRL
CLOAD VCTRL 0 0.3p

* Start the operating point at the target, since the adaptive bias makes it hard to find
.nodeset v(VCTRL)={vtarget} v(VOUT)={vref}

XAMP AVIN 0 VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM error_amp
XDAC AVIN 0 IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H trim_dac

.control
op
print v(vctrl) v(vout) i(vavin)

* Print how far the servo left VCTRL from its target
let op_error_min_mv = 1000*abs(v(vctrl) - 0.15)
print op_error_min_mv
ac dec 20 1m 1g
let gain = -v(vctrl)/v(vout)
let mag = abs(gain)
let ph = 180/pi*cph(gain)
meas ac ugf_min_hz when mag=1 fall=1
meas ac phase_min find ph at=ugf_min_hz
let pm_min_deg = 180 + phase_min - 360*floor((phase_min + 180)/360)
print pm_min_deg ugf_min_hz

alterparam vtarget=0.8
alterparam boost=1
reset
op
print v(vctrl) v(vout) i(vavin)
let op_error_max_mv = 1000*abs(v(vctrl) - 0.8)
print op_error_max_mv
ac dec 20 1m 1g
let gain = -v(vctrl)/v(vout)
let mag = abs(gain)
let ph = 180/pi*cph(gain)
meas ac ugf_max_hz when mag=1 fall=1
meas ac phase_max find ph at=ugf_max_hz
let pm_max_deg = 180 + phase_max - 360*floor((phase_max + 180)/360)
print pm_max_deg ugf_max_hz
.endc

.end
