* Error amplifier trim step and range

.param vtarget=0.15 boost=1 b4=0 b3=0 b2=0 b1=0 b0=0

* Supplies and reference
VAVIN AVIN 0 {vdd}
VREFS REFS 0 {vref}
RREF REFS VREF 1k

* Controls through the shifter output resistance
VBOOST BOOSTS 0 {boost*vdd}
RBOOST BOOSTS BOOST_H 10k
RCAL CAL_H 0 10k
RSOFT SOFT_H 0 10k

* Trim bits
VT4 T4S 0 {b4*vdd}
VT3 T3S 0 {b3*vdd}
VT2 T2S 0 {b2*vdd}
VT1 T1S 0 {b1*vdd}
VT0 T0S 0 {b0*vdd}
RT4 T4S T4_H 10k
RT3 T3S T3_H 10k
RT2 T2S T2_H 10k
RT1 T1S T1_H 10k
RT0 T0S T0_H 10k

* Output held, VOUT swept
* The zero crossing of the output current gives the input-referred offset. VCTRL is held
* 30 mV above the floor, where the floor is off and MN9 adds about a fifth of the line's
* minimum, so BOOST high gives close to the calibration bias.
VHOLD VCTRL 0 {vtarget}
VSWEEP SWP REFS 0
RSWEEP SWP VOUT 1k

XAMP AVIN 0 VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM error_amp
XDAC AVIN 0 IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H trim_dac

.control
* Find the floor, where it sources 1 uA into the held output
dc vhold 0.2 0.8 2m
meas dc vctrl_floor_v when i(vhold)=1e-6 cross=last
let vhold_v = vctrl_floor_v + 0.03
alterparam vtarget = $&vhold_v
print vhold_v
setplot const

* Sweep the code at the calibration bias, then at minimum bias
* A 0.5 mV step keeps a 100-sample run short, and the crossing is interpolated on a
* current that is close to linear within each step.
let vos_cal = vector(32)
let vos_run = vector(32)
foreach b 1 0
alterparam boost=$b
let vos = vector(32)
let code = 0
while code < 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  dc vsweep -40m 40m 0.5m
  meas dc vcross when i(vhold)=0
  let const.vos[code] = vcross*1000
  let code = code + 1
end
setplot const
let step = (vos[0]-vos[31])/31
let range_lo = vos[0]-vos[16]
let range_hi = vos[16]-vos[31]
let ms = 0
let k = 0
while k < 31
  let dv = vos[k]-vos[k+1]
  if dv > ms
    let ms = dv
  end
  let k = k + 1
end
if $b = 1
  let vos_cal = vos
  let trim_step_mv = step
  let trim_range_mv = vos[0]-vos[31]
  let trim_max_step_mv = ms
  let offset_mid_mv = vos[16]
  print trim_step_mv trim_range_mv trim_max_step_mv offset_mid_mv range_lo range_hi
else
  let vos_run = vos
  let trim_step_min_mv = step
  let offset_mid_min_mv = vos[16]
  print trim_step_min_mv offset_mid_min_mv
end
print vos
end

* Best code at each bias, and the residual offset at RUN bias with the calibration code
let code_cal = 0
let code_run = 0
let k = 1
while k < 32
  if abs(vos_cal[k]) < abs(vos_cal[code_cal])
    let code_cal = k
  end
  if abs(vos_run[k]) < abs(vos_run[code_run])
    let code_run = k
  end
  let k = k + 1
end
let offset_trimmed_mv = abs(vos_cal[code_cal])
let offset_run_trimmed_mv = abs(vos_run[code_cal])
let code_shift = abs(code_cal - code_run)
print code_cal code_run code_shift offset_trimmed_mv offset_run_trimmed_mv
.endc

.end
