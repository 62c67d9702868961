* Ring VCO with clock shifters

.param vctrl=1.0 tlow=1 calhigh={vdd}
.csparam vsupply={vdd}

* Supplies
VAVIN AVIN 0 {vdd}
VPVIN PVIN 0 {vdd}

* Control node with its compensation
VCT VSRC 0 dc {vctrl} ac 1
RCT VSRC VCTRL 10k
CCT VCTRL 0 50p
VMR VCTRL VCTRL_RING 0
VM1 VCTRL VCTRL_S1 0
VM2 VCTRL VCTRL_S2 0

* Calibration ends at 5 ns, through its shifter resistance
VCAL CALS 0 pulse({calhigh} 0 5n 1n 1n {tlow} {2*tlow})
RCAL CALS CAL_H 1k

* Devices under test
XVCO AVIN 0 VCTRL_RING CAL_H CLK1R CLK2R ring_vco
XS1 AVIN 0 VCTRL_S1 CAL_H CLK1R CLK1 clock_shifter
XS2 AVIN 0 VCTRL_S2 CAL_H CLK2R CLK2 clock_shifter

* Load each shifter with a phase driver input
XL1N CLK1B CLK1 0 0 sg13_hv_nmos w=0.6u l=0.45u
XL1P CLK1B CLK1 PVIN PVIN sg13_hv_pmos w=1.2u l=0.4u
XL1W CLK1 0 cparasitic c=15f
XL2N CLK2B CLK2 0 0 sg13_hv_nmos w=0.6u l=0.45u
XL2P CLK2B CLK2 PVIN PVIN sg13_hv_pmos w=1.2u l=0.4u
XL2W CLK2 0 cparasitic c=15f

.option method=gear reltol=1e-4
.save v(CLK1) v(CLK2) v(CLK1R) v(CLK2R) v(CAL_H) i(VAVIN) i(VMR) i(VM1) i(VM2)

.control
let vtop = vsupply - 0.4
let npoint = floor(vtop/0.1 - 0.01) + 1
let vlist = vector(npoint)
let vlist[0] = vtop
let idx = 1
while idx < npoint
  let vlist[idx] = 0.1*(npoint - idx)
  let idx = idx + 1
end
let fres = vector(npoint)
let qres = vector(npoint)
let ires = vector(npoint)
let pres = vector(npoint)
let d1res = vector(npoint)
let d2res = vector(npoint)
let okres = vector(npoint)
let vmid = vsupply/2
let fguess = 20e6

* Sweep VCTRL down from the top
* Below a few kHz the ring gets a fixed 2 ms window, and a point with fewer than five rising edges in it is kept as a bound of 2.5 kHz.
let idx = 0
while idx < npoint
  let vc = vlist[idx]
  let slow = 0
  let tstop = 8/fguess
  if fguess < 4e3
    let slow = 1
    let tstop = 2e-3
  end
  let tstep = tstop/4000
  alterparam vctrl = $&vc
  alterparam tlow = 1
  reset
  tran $&tstep $&tstop 0 $&tstep
  let t1 = 0
  let t2 = 0
  let tf1 = 0
  let tr2 = 0
  let tf2 = 0
  let iavg = 0
  meas tran iall avg i(vavin) from=0.5e-3 to=$&tstop
  meas tran t1 when v(clk1)=$&vmid rise=3
  meas tran t2 when v(clk1)=$&vmid rise=5
  meas tran tf1 when v(clk1)=$&vmid fall=1 td=$&t1
  meas tran tr2 when v(clk2)=$&vmid rise=1 td=$&t1
  meas tran tf2 when v(clk2)=$&vmid fall=1 td=$&tr2
  meas tran iavg avg i(vavin) from=$&t1 to=$&t2
  let ok = 1
  if t2 <= t1
    let ok = 0
  end
  let period = 4e-4
  if ok = 1
    let period = (t2 - t1)/2
  end
  let fval = 1/period
  let qval = -iavg*period
  let ival = -iavg
  if ok = 0
    let ival = -iall
  end
  let pval = (tr2 - t1)/period*360
  let d1val = (tf1 - t1)/period*100
  let d2val = (tf2 - tr2)/period*100
  set lastplot = $curplot
  setplot const
  let okres[idx] = {$lastplot}.ok
  let fres[idx] = {$lastplot}.fval
  let qres[idx] = {$lastplot}.qval
  let ires[idx] = {$lastplot}.ival
  let pres[idx] = {$lastplot}.pval
  let d1res[idx] = {$lastplot}.d1val
  let d2res[idx] = {$lastplot}.d2val
  destroy $lastplot
  let fguess = fres[idx]/25
  let fp = fres[idx]
  let qp = qres[idx]*1e12
  let ip = ires[idx]*1e9
  let pp = pres[idx]
  let dp1 = d1res[idx]
  let dp2 = d2res[idx]
  let okp = okres[idx]
  echo "point vctrl $&vc measured $&okp f $&fp q_pc $&qp i_na $&ip phase $&pp duty $&dp1 $&dp2"
  let idx = idx + 1
end

* Print the sweep
let idx = 0
while idx < npoint
  let vmv = floor(vlist[idx]*1000 + 0.5)
  let fp = fres[idx]
  echo "fsw_$&vmv""mv_hz = $&fp"
  if okres[idx] = 1
    let qp = qres[idx]*1e12
    echo "charge_$&vmv""mv_pc = $&qp"
  end
  let idx = idx + 1
end
let fp = fres[0]
echo "f_max_hz = $&fp"
let fp = fres[npoint-1]
echo "f_min_hz = $&fp"
let ip = ires[npoint-1]*1e9
echo "iavin_min_na = $&ip"
let kw = ln(fres[npoint-4]/fres[npoint-5])/0.1
echo "kvco_weak = $&kw"

* Find VCTRL for the target frequencies
compose ftarget values 100e3 1e6 8e6 20e6
compose fname values 100 1000 8000 20000
let jdx = 0
while jdx < 4
  let ft = ftarget[jdx]
  let vat = 0
  let idx = 0
  while idx < npoint - 1
    if okres[idx+1] = 1
      if fres[idx] >= ft
        if fres[idx+1] < ft
          let vat = vlist[idx+1] + (vlist[idx] - vlist[idx+1])*ln(ft/fres[idx+1])/ln(fres[idx]/fres[idx+1])
        end
      end
    end
    let idx = idx + 1
  end
  let fk = fname[jdx]
  echo "vctrl_$&fk""k_v = $&vat"
  let jdx = jdx + 1
end

* Hold the worst phase, duty and charge over 100 kHz to 20 MHz
let pmin = 360
let pmax = 0
let dmin = 100
let dmax = 0
let qmax = 0
let idx = 0
while idx < npoint
  if fres[idx] >= 95e3
    if fres[idx] <= 21e6
      if okres[idx] = 1
        let pmin = min(pmin, pres[idx])
        let pmax = max(pmax, pres[idx])
        let dmin = min(dmin, min(d1res[idx], d2res[idx]))
        let dmax = max(dmax, max(d1res[idx], d2res[idx]))
      end
    end
  end
  if fres[idx] >= 0.95e6
    if fres[idx] <= 21e6
      let qmax = max(qmax, qres[idx])
    end
  end
  let idx = idx + 1
end
let qmax = qmax*1e12
echo "phase_min_deg = $&pmin"
echo "phase_max_deg = $&pmax"
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"
echo "charge_pc = $&qmax"

* Raise CAL at the top VCTRL and watch the ring stop
alterparam vctrl = $&vtop
alterparam tlow = 300n
reset
tran 0.5n 2u 0 0.5n
meas tran tstop_last when v(clk1r)=$&vmid cross=LAST
meas tran ical avg i(vavin) from=1.5u to=2u
meas tran ictl avg i(vct) from=1.5u to=2u
let stop_ns = (tstop_last - 305e-9)*1e9
let ical_na = abs(ical)*1e9
echo "cal_stop_ns = $&stop_ns"
echo "cal_current_na = $&ical_na"
destroy $curplot

* Take the gate capacitance on VCTRL from a small-signal run
alterparam calhigh = 0
compose vgate values 0.3 1.2
let jdx = 0
while jdx < 2
  let vc = vgate[jdx]
  alterparam vctrl = $&vc
  reset
  ac lin 1 1k 1k
  let cring = abs(imag(i(vmr)))/(2*pi*1e3)*1e15
  let cs1 = abs(imag(i(vm1)))/(2*pi*1e3)*1e15
  let vmv = floor(vc*1000 + 0.5)
  echo "cgate_ring_$&vmv""mv_ff = $&cring"
  echo "cgate_shifter_$&vmv""mv_ff = $&cs1"
  destroy $curplot
  let jdx = jdx + 1
end
.endc

.end
