* Ring VCO at two control voltages

.param vmid=0.7

* Supply, ramped from zero
* A stopped ring leaves its starved source node floating, so the deck starts from zero
* with uic instead of an operating point.
VAVIN AVIN 0 pwl(0 0 100n {vdd})

* Control voltages through the amplifier's output resistance
VTOP TOPS 0 pwl(0 0 100n {vdd-0.4})
RTOP TOPS VTOP 10k
CTOP VTOP 0 1p
VMID MIDS 0 pwl(0 0 100n {vmid})
RMID MIDS VMID 10k
CMID VMID 0 1p

* Calibration follows the supply and ends at 200 ns, through its shifter resistance
VCAL CALS 0 pwl(0 0 100n {vdd} 200n {vdd} 201n 0)
RCAL CALS CAL_H 1k

* Devices under test
XTOP AVIN 0 VTOP CAL_H T1 T2 ring_vco
XMID AVIN 0 VMID CAL_H M1 M2 ring_vco

* Load each tap with a clock shifter input device
XLT1 AVIN T1 AVIN AVIN sg13_hv_pmos w=3u l=0.4u
XLT2 AVIN T2 AVIN AVIN sg13_hv_pmos w=3u l=0.4u
XLM1 AVIN M1 AVIN AVIN sg13_hv_pmos w=3u l=0.4u
XLM2 AVIN M2 AVIN AVIN sg13_hv_pmos w=3u l=0.4u

.option method=gear reltol=1e-4
.save v(T1) v(M1) i(VAVIN)

.control
tran 0.2n 2.5u 0 0.2n uic

* Take each tap's crossings at the middle of its own swing
* The ring is starved from below only, so its low level sits well above ground at low VCTRL.
meas tran top_high max v(t1) from=0.5u
meas tran top_low min v(t1) from=0.5u
meas tran mid_high max v(m1) from=0.5u
meas tran mid_low min v(m1) from=0.5u
let top_half = (top_high + top_low)/2
let mid_half = (mid_high + mid_low)/2
meas tran ttop1 when v(t1)=top_half rise=5 td=0.5u
meas tran ttop2 when v(t1)=top_half rise=10 td=0.5u
meas tran tmid1 when v(m1)=mid_half rise=1 td=0.5u
meas tran tmid2 when v(m1)=mid_half rise=2 td=0.5u
let f_top = 5/(ttop2 - ttop1)
let f_mid = 1/(tmid2 - tmid1)
let swing_mid = mid_high - mid_low
echo "f_top_hz = $&f_top"
echo "f_mid_hz = $&f_mid"
echo "swing_mid_v = $&swing_mid"
.endc

.end
