* Converter at a fixed load

* The start VCTRL is searched at the condition before the run (see the control block). vctrl0 is
* only the search's first guess: the 1 mA level at tt, ss and ff, fitted in VIN, moved by the load.
.param iload=1m trim=16 awake=0 vctrl0={0.688-(vdd-2.2)*(0.7235-0.2825*(vdd-2.2))+ln(iload/1m)/20}
* Settle 6 us from the searched start, then measure over 4 us
* The 12 us settle ran the ss run past the 30-minute limit in CI; from the searched start
* every figure moved by less than a tenth of its margin at 6 us (design notes, "Converter at
* ss passed the 30-minute limit").
.param tsettle=6u tmeas=4u tmax=0.5n
.param tstop={tsettle+tmeas} trelease=1u
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)} t2={floor(trim/4)-2*floor(trim/8)}
.param t1={floor(trim/2)-2*floor(trim/4)} t0={trim-2*floor(trim/2)}
.include converter_core.inc

* Relax the step control and factor with KLU
* The run spends its steps on the phase drivers' edges. reltol = 3e-4 saves about 27% of the
* Newton iterations with every figure held, while 1e-3 deepened the bottom-plate dip at ss by
* 23 mV (design notes, "Steps spent at the phase-driver edges"). The 0.5 ns limit stays.
.option reltol=3e-4 klu

* AWAKE and load
VBST LBOOST 0 {awake*vlogic}
ILOAD VOUT 0 pwl(0 0 {trelease} 0 {trelease+10n} {iload})

* Hold on VOUT for the start search, opened for the run
VFV VFV 0 {vref}
RFV VOUT VFV 1e12
.save i(VFV)

* Start the flying halves near their mean charge
* The core starts each top plate at VIN/2 and leaves the bottom plate to the operating point,
* which put it near 1.4 V, so the first packets of the run kicked VOUT up by about 12 mV and the
* window read the loop's slow return from it.
.ic v(xdut.xpc1.bota)=0 v(xdut.xpc1.botb)=0 v(xdut.xpc2.bota)=0 v(xdut.xpc2.botb)=0

* Values for the control block
.csparam iload_a={iload}
.csparam vctrl_guess={vctrl0}
.csparam tsettle_s={tsettle}
.csparam tstop_s={tstop}
.csparam vdd_v={vdd}
.csparam vlogic_v={vlogic}

* Start from an operating point
* From uic the amplifier's bias starts from 0 V, VCTRL fell 90 mV in the first microsecond and
* VOUT dipped to 0.77 V, so the window still read the loop's slow recovery at ss and ff.
.tran {tmax} {tstop}

.control
set num_threads=1
let vmid = vdd_v/2

* Search the start VCTRL with VOUT held at VREF
* At 1 mA the loop integrates about 10 nA into C_c, so a start VCTRL fitted at the three corners
* left the window still recovering elsewhere in the ranges. With VOUT held at VREF the amplifier
* sees no error and VCTRL stays at its start, so each short run reads the current that the stage
* delivers at that VCTRL, and a secant on its logarithm finds the VCTRL that carries the load.
* A VCTRL at which the ring makes no whole period in the window is raised by 0.1 V. Vectors
* made before the first run outlive each run's plot, so the search keeps its state in those.
let vc = vctrl_guess
let h_last = 0
let vc_last = 0
let have_last = 0
let steps = 0
let best_err = 1e9
let best_vc = vc
let best_fsw = 0
while steps < 8
  alterparam vctrl0 = $&vc
  reset
  alter rfv = 1
  alter @vhold[pwl] = [ 0 0 1 0 ]
  alter @iload[pwl] = [ 0 $&iload_a 1 $&iload_a ]
  tran 0.5n 1.2u
  let search_from = 0
  let search_next = 0
  let search_to = 0
  meas tran search_from when v(xdut.CLK1)=$&vmid rise=1 td=0.35u
  meas tran search_to when v(xdut.CLK1)=$&vmid rise=last
  let span = search_to - search_from

* Raise a VCTRL at which the ring makes no whole period in the window
  if span < 0.2u
    echo "start search: VCTRL = $&vc V makes no whole switching period, so VCTRL rises by 0.1 V"
    let vc = vc + 0.1
    let have_last = 0
  else
    meas tran search_next when v(xdut.CLK1)=$&vmid rise=2 td=0.35u
    meas tran hold_a avg i(VFV) from=$&search_from to=$&search_to
    let stage_a = hold_a + iload_a
    meas tran search_vctrl_from find v(xdut.VCTRL) at=$&search_from
    meas tran search_vctrl_to find v(xdut.VCTRL) at=$&search_to
    let search_fsw = 1/(search_next - search_from)
    echo "start search: VCTRL = $&vc V ($&search_vctrl_from to $&search_vctrl_to V), fsw $&search_fsw Hz, stage current $&stage_a A against $&iload_a A"
    let err = abs(hold_a)/iload_a
    if err < best_err
      let best_err = err
      let best_vc = vc
      let best_fsw = search_fsw
    end
    if err < 0.01
      break
    end
    if stage_a < iload_a/100
      let stage_a = iload_a/100
    end
    let h = ln(stage_a/iload_a)
    let slope = 20
    if have_last > 0
      let slope = (h - h_last)/(vc - vc_last)
    end

* Keep the slope between 3 and 60 per volt
* Near the switches' own resistance the current barely follows VCTRL (at ff, 2.0 V and 85 C it
* rose 2% for 23 mV at 33 MHz), so a small slope takes a long step rather than a fitted one.
    if slope < 3
      let slope = 3
    end
    if slope > 60
      let slope = 60
    end
    let h_last = h
    let vc_last = vc
    let have_last = 1
    let move = -h/slope
    if move > 0.15
      let move = 0.15
    end
    if move < -0.15
      let move = -0.15
    end
    let vc = vc + move
  end
  let steps = steps + 1
end
if best_err > 0.03
  echo "error: the start search found no VCTRL that carries the load within 3% in eight runs (best $&best_err at $&best_vc V); below a few hundred microamps the ring makes no whole period in the search's window, and the light-load benches cover those loads"
  quit 1
end
let start_vctrl_v = best_vc
let start_error_pct = 100*best_err
print start_vctrl_v start_error_pct

* Lengthen the window to ten switching periods
* Below about 400 uA ten periods no longer fit in the 4 us window, so the window grows with the
* period. Beyond 24 us of run the bench stops with an error, and the light-load benches cover
* those loads.
let fsw_start_hz = best_fsw
print fsw_start_hz
let tmeas_run = tstop_s - tsettle_s
if 10.5/fsw_start_hz > tmeas_run
  let tmeas_run = 10.5/fsw_start_hz
end
let tstop_run = tsettle_s + tmeas_run
if tstop_run > 24u
  echo "error: at this load the stage switches near $&fsw_start_hz Hz, too slowly for ten periods within the converter bench's 24 us; run light_load or ugf_20u for light loads"
  quit 1
end

* Keep the run's end in a variable, since vectors made now stay with the last search's plot
set tstop_run = $&tstop_run

* Run from the found VCTRL with VOUT free
* The run starts switching at the found operating point with the load on, as the search did, so
* S2's start-up drive has settled before the first packet.
alterparam vctrl0 = $&best_vc
alterparam tstop = $&tstop_run
reset
alter @vhold[pwl] = [ 0 0 1 0 ]
alter @iload[pwl] = [ 0 $&iload_a 1 $&iload_a ]
run

* Output
meas tran vout_mean_v avg v(VOUT) from=$&tsettle_s to=$tstop_run
meas tran vout_pp pp v(VOUT) from=$&tsettle_s to=$tstop_run
let ripple_pp_mv = vout_pp*1e3
meas tran vctrl_v avg v(xdut.VCTRL) from=$&tsettle_s to=$tstop_run

* Switching frequency over ten periods
meas tran ten_periods trig v(xdut.CLK1) val=$&vmid rise=1 td=$&tsettle_s targ v(xdut.CLK1) val=$&vmid rise=11 td=$&tsettle_s
let fsw_hz = 10/ten_periods

* Bottom plates
meas tran bot1a min v(xdut.xpc1.bota) from=$&tsettle_s to=$tstop_run
meas tran bot1b min v(xdut.xpc1.botb) from=$&tsettle_s to=$tstop_run
meas tran bot2a min v(xdut.xpc2.bota) from=$&tsettle_s to=$tstop_run
meas tran bot2b min v(xdut.xpc2.botb) from=$&tsettle_s to=$tstop_run
let bottom_min_v = bot1a
foreach plate bot1b bot2a bot2b
  if $plate < bottom_min_v
    let bottom_min_v = $plate
  end
end

* Power and efficiency
meas tran ipin avg i(VPIN) from=$&tsettle_s to=$tstop_run
meas tran iain avg i(VAIN) from=$&tsettle_s to=$tstop_run
meas tran iddl avg i(VDDL) from=$&tsettle_s to=$tstop_run
let avin_ua = -iain*1e6
let pvin_ma = -ipin*1e3
let efficiency_pct = 100*vout_mean_v*iload_a/(-(ipin+iain)*vdd_v-iddl*vlogic_v)

* Window of the drift fit
let drift_from_s = tsettle_s
let drift_to_s = $tstop_run
let clock_level_v = vmid
print ripple_pp_mv fsw_hz bottom_min_v avin_ua pvin_ma efficiency_pct drift_from_s drift_to_s clock_level_v

* Keep the clock on the run's own time points for the step census
wrdata steps.txt v(xdut.CLK1)

* Hand VOUT and the clock to the drift fit
linearize v(VOUT) v(xdut.CLK1) v(xdut.VCTRL)
wrdata vout.txt v(VOUT)
wrdata clk1.txt v(xdut.CLK1)
wrdata vctrl.txt v(xdut.VCTRL)
rusage trantime traniter tranpoints accept rejected
quit
.endc
.end
