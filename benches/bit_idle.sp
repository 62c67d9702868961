* Bit shifter idle current

* Supplies, one VIN source for each shifter so that each one's current reads alone
VAVL AVINL 0 {vdd}
VAVH AVINH 0 {vdd}
VDDL VDDL 0 {vlogic}
VHI HI 0 {vlogic}

* One shifter with its input low and one with it high
* Once the cross-coupled pair has flipped, only leakage flows from VIN in either state.
XBL AVINL VDDL 0 0 OUTL bit_shifter
XBH AVINH VDDL 0 HI OUTH bit_shifter

.control
set num_threads=1

* Take each shifter's current from VIN at the operating point
op
let low_na = -i(VAVL)*1e9
let high_na = -i(VAVH)*1e9
print v(OUTL) v(OUTH) low_na high_na

* Keep the larger of the two
if low_na > high_na
  let idle_na = low_na
else
  let idle_na = high_na
end
print idle_na
.endc
.end
