* Error amplifier phase margin at maximum bias

.param vin=0

* Supplies and reference
VAVIN AVIN 0 {vdd}
VREFS REFS 0 {vref}
RREF REFS VREF 1k

* Controls through the shifter output resistance, BOOST high
RBOOST AVIN BOOST_H 10k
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

* Output held at 0.8 V through a path that is a short at DC and open in the AC sweep
VHOLD HOLD 0 0.8
LHOLD HOLD VCTRL 1e9

* Gate loads on VCTRL
CLOAD VCTRL 0 0.3p

XAMP AVIN 0 VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM error_amp
XDAC AVIN 0 IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H trim_dac

.control
* Find the input that leaves no current in the hold path, coarse then fine
dc VSTIM -0.03 0.03 0.1m
meas dc vin_coarse when i(vhold)=0 cross=1
let vin_lo = vin_coarse - 0.2m
let vin_hi = vin_coarse + 0.2m
dc VSTIM $&vin_lo $&vin_hi 1u
meas dc vin_op when i(vhold)=0 cross=1
set vinop = "$&vin_op"
alterparam vin = $vinop
reset

* Take the operating point, then the open-loop gain
op
let supply = -1e6*i(vavin)
print v(vctrl) v(vout) v(xamp.tail) supply
ac dec 20 1m 1g
let gain = -v(vctrl)/v(vout)
let mag = abs(gain)
let ph = 180/pi*cph(gain)
meas ac ugf when mag=1 fall=1
meas ac phase find ph at=ugf
let pm = 180 + phase - 360*floor((phase + 180)/360)
let vin_mv = 1000*$vinop
echo "vin_max_mv = $&vin_mv"
echo "ugf_max_hz = $&ugf"
echo "pm_max_deg = $&pm"
.endc

.end
