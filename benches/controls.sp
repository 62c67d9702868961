* Control net connectivity

.param tp=150n
.include ../circuits/hatchpump.spice

* Supplies and reference, ramped from zero so the operating point is trivial
VPIN PVIN 0 pwl(0 0 100n {vdd})
VAIN AVIN 0 pwl(0 0 100n {vdd})
VDDL VDDL 0 pwl(0 0 100n {vlogic})
VREF VREF 0 pwl(0 0 100n {vref})

* Toggle each control in turn
VT4 LT4 0 pulse(0 {vlogic} {1*tp} 0.2n 0.2n {tp/2} 10)
VT3 LT3 0 pulse(0 {vlogic} {2*tp} 0.2n 0.2n {tp/2} 10)
VT2 LT2 0 pulse(0 {vlogic} {3*tp} 0.2n 0.2n {tp/2} 10)
VT1 LT1 0 pulse(0 {vlogic} {4*tp} 0.2n 0.2n {tp/2} 10)
VT0 LT0 0 pulse(0 {vlogic} {5*tp} 0.2n 0.2n {tp/2} 10)
VHOLD LHOLD 0 pulse({vlogic} 0 {6*tp} 0.2n 0.2n {tp/2} 10)
VCAL LCAL 0 pulse(0 {vlogic} {7*tp} 0.2n 0.2n {tp/2} 10)
VBST LBOOST 0 pulse(0 {vlogic} {8*tp} 0.2n 0.2n {tp/2} 10)
VSOFT LSOFT 0 pulse(0 {vlogic} {9*tp} 0.2n 0.2n {tp/2} 10)
VPRE LPRE 0 pulse(0 {vlogic} {10*tp} 0.2n 0.2n {tp/2} 10)
RT4 LT4 TRIM4 200
RT3 LT3 TRIM3 200
RT2 LT2 TRIM2 200
RT1 LT1 TRIM1 200
RT0 LT0 TRIM0 200
RHOLD LHOLD HOLD 200
RCAL LCAL CAL 200
RBST LBOOST BOOST 200
RSOFT LSOFT SOFT 200
RPRE LPRE PRE 200
CSENSE SENSE 0 5f

* Converter with a light load
XDUT PVIN AVIN VOUT 0 VREF VDDL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HOLD CAL BOOST SOFT PRE SENSE hatchpump
RLOAD VOUT 0 9k

.save v(xdut.T4_H) v(xdut.T3_H) v(xdut.T2_H) v(xdut.T1_H) v(xdut.T0_H) v(xdut.HOLD_H) v(xdut.CAL_H) v(xdut.BOOST_H) v(xdut.SOFT_H) v(xdut.PRE_H)
.tran 1n {12*tp}

* Swing of each shifted control
.meas tran s4 pp v(xdut.T4_H) from={0.8*tp} to={12*tp}
.meas tran s3 pp v(xdut.T3_H) from={0.8*tp} to={12*tp}
.meas tran s2 pp v(xdut.T2_H) from={0.8*tp} to={12*tp}
.meas tran s1 pp v(xdut.T1_H) from={0.8*tp} to={12*tp}
.meas tran s0 pp v(xdut.T0_H) from={0.8*tp} to={12*tp}
.meas tran shold pp v(xdut.HOLD_H) from={0.8*tp} to={12*tp}
.meas tran scal pp v(xdut.CAL_H) from={0.8*tp} to={12*tp}
.meas tran sboost pp v(xdut.BOOST_H) from={0.8*tp} to={12*tp}
.meas tran ssoft pp v(xdut.SOFT_H) from={0.8*tp} to={12*tp}
.meas tran spre pp v(xdut.PRE_H) from={0.8*tp} to={12*tp}
.meas tran swing_min_v param='min(min(min(s4,s3),min(s2,s1)),min(min(s0,shold),min(min(scal,sboost),min(ssoft,spre))))'
.end
