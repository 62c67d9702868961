* Error amplifier slew against error

.param boost=1

* Supplies and reference
VAVIN AVIN 0 {vdd}
VREFS REFS 0 {vref}
RREF REFS VREF 1k
VDDL VDDL 0 {vlogic}

* Controls through the shifter output resistance
VBOOST BOOSTS 0 {boost*vdd}
RBOOST BOOSTS BOOST_H 10k
RCAL CAL_H 0 10k
RSOFT SOFT_H 0 10k
RPRE PRE_H 0 10k

* Trim code 10000
RT4 AVIN T4_H 10k
RT3 T3_H 0 10k
RT2 T2_H 0 10k
RT1 T1_H 0 10k
RT0 T0_H 0 10k

* Error steps of VOUT against VREF
* VOUT starts 100 mV high, so VCTRL starts at the bottom. The two long steps outside the
* band carry VCTRL across its range, the downward one for 6 us since the pull-down is the
* weaker side. A short step then lifts VCTRL to mid-range, and the last two steps stay
* inside the band.
VSTEP VOUT REFS dc 0 pwl(0 0.1 0.5u 0.1 0.51u -0.1 4u -0.1 4.01u 0.1 10u 0.1
+ 10.01u -0.1 10.5u -0.1 10.51u 0.03 13u 0.03 13.01u -0.03 15.5u -0.03)

* VCTRL holder for the DC sweep, open in the transient
VHLD HLD 0 0.6
RHLD VCTRL HLD 1e12

* Gate loads on VCTRL
* The gate devices of the ring's MNC, the two clock shifters' sinks and the sense shifter,
* with their wire loads, stand in for the blocks, which stay still in this bench.
VDRN DRN 0 0.5
XLVCO DRN VCTRL 0 0 sg13_hv_nmos w=2u l=4u
XLCS1 DRN VCTRL 0 0 sg13_hv_nmos w=6u l=4u
XLCS2 DRN VCTRL 0 0 sg13_hv_nmos w=6u l=4u
XLSN DRN VCTRL 0 0 sg13_hv_nmos w=1u l=0.45u
XLSP DRN VCTRL VDDL VDDL sg13_hv_pmos w=2u l=0.4u
XLSW VCTRL 0 cparasitic c=26f

XAMP AVIN 0 VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM error_amp
XDAC AVIN 0 IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H trim_dac

* Operating point near the floor
* With BOOST low at ss, dynamic gmin stepping ran out of its default 100 iterations a step,
* true gmin and source stepping then failed, and ngspice's transient fallback left VCTRL at
* 0.53 V, 57 mV above the floor that the pass with BOOST high finds. itl1=2000 lets gmin
* stepping finish at every corner, and each pass starts its search from VCTRL and C_c at the
* level that the pass before found.
.option method=gear reltol=1e-4 itl1=2000
.param vns=0.5
.nodeset v(vctrl)={vns} v(xamp.cct)={vns}
.save v(vctrl) v(vout) v(vref) v(xamp.ccb) v(xamp.cct) i(vavin) i(vhld)

.control
let vns_next = 0.5
foreach b 1 0
  alterparam boost=$b
  alterparam vns=$&vns_next
  reset
  tran 5n 15.5u
  let op_vctrl = v(vctrl)[0]
  let vns_next = op_vctrl

* VCTRL at the end of each step
  meas tran v_start find v(vctrl) at=0.5u
  meas tran v_up find v(vctrl) at=4u
  meas tran v_down find v(vctrl) at=10u
  meas tran v_mid find v(vctrl) at=10.5u
  meas tran v_in_down find v(vctrl) at=13u
  meas tran v_in_up find v(vctrl) at=15.49u

* Drop across the zero resistor while VCTRL is in its range
* Above about 1.2 V, where the ring would run far beyond its top frequency, MN9 raises the
* tail tenfold, and the amplifier's own current is not held to the same drop.
  let ccb_in_range = abs(v(xamp.ccb))*(v(vctrl) lt 1.2)
  meas tran ccb_peak max ccb_in_range from=0.5u to=15.49u
  let rz_drop = 1000*ccb_peak
  let in_down = 1000*(v_mid - v_in_down)/2.49
  let in_up = 1000*(v_in_up - v_in_down)/2.48

  if $b = 1
* Slew with the boost, between fixed VCTRL levels
    meas tran t_up1 when v(vctrl)=0.55 rise=1 from=0.5u
    meas tran t_up2 when v(vctrl)=0.95 rise=1 from=0.5u
    meas tran t_down1 when v(vctrl)=0.95 fall=1 from=4u
    meas tran t_down2 when v(vctrl)=0.55 fall=1 from=4u
    let slew_up_v_per_us = 0.4e-6/(t_up2 - t_up1)
    let slew_down_v_per_us = 0.4e-6/(t_down2 - t_down1)
    let op_vctrl_boost_v = op_vctrl
    let op_move_boost_mv = 1000*abs(v_start - op_vctrl)
    print op_vctrl_boost_v op_move_boost_mv
    let rz_drop_boost_mv = rz_drop
    let in_band_down_boost_mv_per_us = in_down
    let in_band_up_boost_mv_per_us = in_up
    print slew_up_v_per_us slew_down_v_per_us rz_drop_boost_mv in_band_down_boost_mv_per_us in_band_up_boost_mv_per_us
  else
* Slew of the amplifier alone over the same steps
    let step_up_low_mv_per_us = 1000*(v_up - v_start)/3.49
    let step_down_low_mv_per_us = 1000*(v_up - v_down)/5.99
    let op_vctrl_low_v = op_vctrl
    let op_move_low_mv = 1000*abs(v_start - op_vctrl)
    print op_vctrl_low_v op_move_low_mv
    let rz_drop_low_mv = rz_drop
    let in_band_down_low_mv_per_us = in_down
    let in_band_up_low_mv_per_us = in_up
    print step_up_low_mv_per_us step_down_low_mv_per_us rz_drop_low_mv in_band_down_low_mv_per_us in_band_up_low_mv_per_us
  end
  print v_start v_up v_down v_mid v_in_down v_in_up
end

* Boost current against error, VCTRL held at 0.6 V
* The current into the holder over C_c is the slew that each error starts.
alterparam boost=1
reset
alter rhld = 1
dc vstep -0.16 0.16 0.005
let iout = i(vhld)
meas dc i_up60 find iout at=-0.06
meas dc i_up100 find iout at=-0.1
meas dc i_up150 find iout at=-0.15
meas dc i_dn60 find iout at=0.06
meas dc i_dn100 find iout at=0.1
meas dc i_dn150 find iout at=0.15
let dc_slew_up_60_v_per_us = i_up60/50e-12*1e-6
let dc_slew_up_100_v_per_us = i_up100/50e-12*1e-6
let dc_slew_up_150_v_per_us = i_up150/50e-12*1e-6
let dc_slew_down_60_v_per_us = -i_dn60/50e-12*1e-6
let dc_slew_down_100_v_per_us = -i_dn100/50e-12*1e-6
let dc_slew_down_150_v_per_us = -i_dn150/50e-12*1e-6
print dc_slew_up_60_v_per_us dc_slew_up_100_v_per_us dc_slew_up_150_v_per_us
print dc_slew_down_60_v_per_us dc_slew_down_100_v_per_us dc_slew_down_150_v_per_us
.endc

.end
