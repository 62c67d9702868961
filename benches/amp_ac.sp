* Error amplifier open loop

.param vin=0 boost=0 vtarget=0.5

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

* Input against VREF, with the AC stimulus
VSTIM VOUT REFS dc {vin} ac 1

* Output held at the target through a DC-only path
* LHOLD is a short at DC and open above a few millihertz, so the sweeps below solve with
* VCTRL pinned and the AC gain sees the output free.
VHOLD HOLD 0 {vtarget}
LHOLD HOLD VCTRL 1e9

* Gate loads on VCTRL
CLOAD VCTRL 0 0.3p

XAMP AVIN 0 VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM error_amp
XDAC AVIN 0 IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H trim_dac

.control
* Keep values between analyses in shell variables, since each analysis opens a new plot

* Find the floor, where it sources 1 uA into the held output
dc VHOLD 0.1 0.8 2m
meas dc vctrl_floor_v when i(vhold)=1e-6 cross=last
let t = vctrl_floor_v + 0.03
set tgt0 = "$&t"
set tgt1 = 0.8

foreach b 0 1
  alterparam boost=$b
  if $b = 0
    set tgt = $tgt0
  else
    set tgt = $tgt1
  end
  alterparam vtarget = $tgt
  alterparam vin = 0
  reset

* Sweep the input, coarse then fine, for zero output current at the target
  dc VSTIM -0.03 0.03 0.1m
  meas dc vin_coarse when i(vhold)=0 cross=1
  let vin_lo = vin_coarse - 0.2m
  let vin_hi = vin_coarse + 0.2m
  dc VSTIM $&vin_lo $&vin_hi 1u
  meas dc vin_op when i(vhold)=0 cross=1
  set vinop = "$&vin_op"

* Check the open-loop output at that input
* With the input fixed, the output current crosses zero where VCTRL would settle unheld.
  alterparam vin = $vinop
  reset
  let v_lo = $tgt - 0.05
  let v_hi = $tgt + 0.05
  dc VHOLD $&v_lo $&v_hi 0.1m
  meas dc vctrl_open when i(vhold)=0 cross=1
  let e = 1000*abs(vctrl_open - $tgt)
  set operr = "$&e"

* Take the operating point and the open-loop gain
  op
  let iavin_ua = -1e6*i(vavin)
  set iavin = "$&iavin_ua"
  print v(vctrl) v(vout) v(xamp.tail) v(xamp.ccb) v(xamp.dn) v(xamp.dp) iavin_ua
  ac dec 20 1m 1g
  let gain = -v(vctrl)/v(vout)
  let mag = abs(gain)
  let ph = 180/pi*cph(gain)
  meas ac ugf when mag=1 fall=1
  meas ac phase find ph at=ugf
  let fhigh = 10*ugf
  meas ac gmrz find mag at=fhigh
  let pm = 180 + phase - 360*floor((phase + 180)/360)
  if $b = 0
    let vctrl_min_v = $tgt
    let vin_min_mv = 1000*$vinop
    let op_error_min_mv = $operr
    let pm_min_deg = pm
    let ugf_min_hz = ugf
    let gmrz_min = gmrz
    let supply_min_ua = $iavin
    print vctrl_min_v vin_min_mv op_error_min_mv pm_min_deg ugf_min_hz gmrz_min supply_min_ua
  else
    let vctrl_max_v = $tgt
    let vin_max_mv = 1000*$vinop
    let op_error_max_mv = $operr
    let pm_max_deg = pm
    let ugf_max_hz = ugf
    let gmrz_max = gmrz
    let supply_max_ua = $iavin
    print vctrl_max_v vin_max_mv op_error_max_mv pm_max_deg ugf_max_hz gmrz_max supply_max_ua
  end
end
.endc

.end
