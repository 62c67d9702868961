* Error amplifier bias start-up on a slow ramp

.param tramp=100u tsettle=20u

* Supply ramp
VAVIN AVINS 0 pwl(0 0 {tramp} {vdd})
RAVIN AVINS AVIN 10

* Reference and inputs, both at VREF
VREFS REFS 0 {vref}
RREF REFS VREF 1k
RVOUT REFS VOUT 1k

* Controls as in reset, with BOOST low
* CAL_H follows the ramp as it does before the logic starts. It holds MN9's gate low, so
* the bias is at its minimum, and it keeps the VCTRL floor off, which would otherwise
* feed the holding resistor and read as amplifier current.
RBOOST BOOST_H 0 10k
RCAL AVIN CAL_H 10k
RSOFT SOFT_H 0 10k

* Trim code 10000, bit 4 follows the ramp
RT4 AVIN T4_H 10k
RT3 T3_H 0 10k
RT2 T2_H 0 10k
RT1 T1_H 0 10k
RT0 T0_H 0 10k

* Hold the output at its minimum
VHOLD HOLD 0 0.15
RHOLD HOLD VCTRL 100k
CLOAD VCTRL 0 0.3p

XAMP AVIN 0 VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM error_amp
XDAC AVIN 0 IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H trim_dac

.option method=gear reltol=1e-4
.save i(vavin) v(vctrl) v(iref_trim)
* Start from every node at 0 V, as the unpowered circuit is
* With AVIN at 0 V the operating point search at ss failed gmin and source stepping and fell
* back to ngspice's transient search; the circuit at t=0 needs no search.
.tran 100n {tramp+tsettle} uic
.meas tran amplifier_na avg par('-i(vavin)*1e9') from={tramp+tsettle-5u} to={tramp+tsettle}

.end
