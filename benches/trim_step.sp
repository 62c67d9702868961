* Trim DAC step at mid-scale

.param iline=400n b4=0 b3=1 b2=1 b1=1 b0=1

* Supply
VAVIN AVIN 0 {vdd}

* Adaptive bias line, a copy of the amplifier's master
XMPA IREF_TRIM IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=8u m=4
ILINE IREF_TRIM 0 {iline}

* Tail unit of the input pair, drain at its operating point
XMPT TAIL IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=8u
VTAIL TAIL 0 1.4

* Folding nodes held near their operating point
VTP TRIMP 0 0.06
VTN TRIMN 0 0.06

* Code bits through the bit shifter output resistance
VB4 S4 0 {b4*vdd}
VB3 S3 0 {b3*vdd}
VB2 S2 0 {b2*vdd}
VB1 S1 0 {b1*vdd}
VB0 S0 0 {b0*vdd}
RB4 S4 T4_H 10k
RB3 S3 T3_H 10k
RB2 S2 T2_H 10k
RB1 S1 T1_H 10k
RB0 S0 T0_H 10k

XDAC AVIN 0 IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H trim_dac

.control
* Keep each code's output in the const plot, which every later plot can read

* Run code 01111
op
let value = i(vtp) - i(vtn)
let tail_value = i(vtail)
set lastplot = $curplot
setplot const
let low_code = {$lastplot}.value
let tail = {$lastplot}.tail_value

* Run code 10000
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
op
let value = i(vtp) - i(vtn)
set lastplot = $curplot
setplot const
let mid_code = {$lastplot}.value

* Run code 10001
alterparam b0 = 1
reset
op
let value = i(vtp) - i(vtn)
set lastplot = $curplot
setplot const
let up_code = {$lastplot}.value

* Print the step and the mid-scale error
let step = up_code - mid_code
let step_na = step*1e9
let tail_na = tail*1e9
let lsb_pct = step/tail*100
let dnl = (mid_code - low_code)/step - 1
echo "step_na = $&step_na"
echo "tail_na = $&tail_na"
echo "lsb_pct = $&lsb_pct"
echo "dnl_mid_lsb = $&dnl"
.endc

.end
