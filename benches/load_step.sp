* Load step from 20 uA to 1 mA and back

.param trim=16 vctrl0={0.47-(vdd-2.2)*(0.675+0.125*(vdd-2.2))} tmax=0.5n trelease=1u
.param tawake=2u tstep={tawake+2u} trel={tstep+8u} tdrop={trel+0.3u} tend={tdrop+6u}
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)} t2={floor(trim/4)-2*floor(trim/8)}
.param t1={floor(trim/2)-2*floor(trim/4)} t0={trim-2*floor(trim/2)}
.param tstop={tend}
.include converter_core.inc

* Relax the step control and factor with KLU, as in the converter bench
* At 1e-3 the settled ripple moved by 1.5 mV and the band maximum by 2.7 mV, so 3e-4 is kept.
.option reltol=3e-4 klu

* AWAKE raised 2 us before the step, lowered during the release overshoot
VBST LBOOST 0 pwl(0 0 {tawake} 0 {tawake+1n} {vlogic} {tdrop} {vlogic} {tdrop+1n} 0)

* Load, 20 uA with a 0.98 mA step on top
ILOAD VOUT 0 pwl(0 0 {trelease} 0 {trelease+10n} 20u)
ISTEP VOUT 0 pwl(0 0 {tstep} 0 {tstep+10n} 0.98m {trel} 0.98m {trel+10n} 0)

* Operating point at 20 uA
.meas tran vout_20u_v avg v(VOUT) from={trelease} to={tawake}
.meas tran vctrl_20u_v avg v(xdut.VCTRL) from={trelease} to={tawake}
.meas tran vout_pre_v avg v(VOUT) from={tstep-1u} to={tstep}

* Step to 1 mA
.meas tran step_min_v min v(VOUT) from={tstep} to={tstep+6u}
.meas tran step_min_s min_at v(VOUT) from={tstep} to={tstep+6u}
.meas tran undershoot_mv param='(vout_pre_v-step_min_v)*1e3'
.meas tran band_min_v min v(VOUT) from={tstep+6u} to={trel}
.meas tran band_max_v max v(VOUT) from={tstep+6u} to={trel}
.meas tran band_excess_mv param='1e3*max(0.875-band_min_v, band_max_v-0.925)'

* Settled 1 mA level, where a limit cycle shows
.meas tran settled_pp pp v(VOUT) from={trel-2u} to={trel}
.meas tran settled_pp_mv param='settled_pp*1e3'
.meas tran vout_1m_v avg v(VOUT) from={trel-2u} to={trel}
.meas tran vctrl_1m_v avg v(xdut.VCTRL) from={trel-2u} to={trel}

* Release to 20 uA and AWAKE low
.meas tran release_max_v max v(VOUT) from={trel} to={tend}
.meas tran release_max_s max_at v(VOUT) from={trel} to={tend}
.meas tran overshoot_mv param='(release_max_v-vout_1m_v)*1e3'
.meas tran awake_low_min_v min v(VOUT) from={tdrop} to={tend}
.meas tran awake_low_min_s min_at v(VOUT) from={tdrop} to={tend}
.meas tran vctrl_end_min_v min v(xdut.VCTRL) from={tdrop} to={tend}

* Level at the end, which shows whether the window reached the dip after the overshoot
.meas tran vout_end_v avg v(VOUT) from={tend-1u} to={tend}
.meas tran tawake_s param='tawake'
.meas tran tstep_s param='tstep'
.meas tran trel_s param='trel'
.meas tran tdrop_s param='tdrop'

* Bottom plates through both steps
.meas tran bot1a min v(xdut.xpc1.bota) from={tawake} to={tend}
.meas tran bot1b min v(xdut.xpc1.botb) from={tawake} to={tend}
.meas tran bot2a min v(xdut.xpc2.bota) from={tawake} to={tend}
.meas tran bot2b min v(xdut.xpc2.botb) from={tawake} to={tend}
.meas tran bottom_min_v param='min(min(bot1a,bot1b),min(bot2a,bot2b))'

* Run from the operating point
.tran {tmax} {tstop}

.control
run

* Keep the clock on the run's own time points for the step census
wrdata steps.txt v(xdut.CLK1)

* Keep VOUT and VCTRL for reading the waveform
linearize v(VOUT) v(xdut.VCTRL)
wrdata vout.txt v(VOUT)
wrdata vctrl.txt v(xdut.VCTRL)
rusage trantime traniter tranpoints accept rejected
quit
.endc
.end
