* Sense shifter trip point and idle current

* Supplies and controls through the shifters' output resistance
VDDL VDDL 0 {vlogic}
VHS HOLDS 0 {vdd}
RHS HOLDS HOLD_H 10k
RPRE PRE_H 0 10k
VCT VCTRL 0 0.6

* Sense shifter loaded by the logic's input bridge
XSENSE VDDL 0 VCTRL HOLD_H PRE_H SENSE sense_shifter
CSENSE SENSE 0 5f

.control
set num_threads=1

* Find the trip point with HOLD high
dc VCT 0 1.2 1m
let half = v(VDDL)[0]/2
meas dc trip_v when v(SENSE)=$&half cross=1
let ipeak = -i(VDDL)
meas dc active_peak max ipeak
print active_peak

* Sweep again with HOLD low, where nothing may flow
* The sweep stops at the lowest VIN, since VCTRL never rises above AVIN.
alter VHS dc=0
dc VCT 0 2.0 5m
let idle = -i(VDDL)
meas dc idle_max max idle
meas dc sense_max max v(SENSE)
let idle_na = idle_max*1e9
print idle_na sense_max
.endc
.end
