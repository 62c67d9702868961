* Clock level shifter
.subckt clock_shifter AVIN GND VCTRL CAL_H IN OUT

* Invert calibration
XMCI1 CALB CAL_H AVIN AVIN sg13_hv_pmos w=0.3u l=0.4u $ minimum, drives two gates
XMCI2 CALB CAL_H GND GND sg13_hv_nmos w=0.3u l=0.45u $ minimum

* Cut bias gates from VCTRL
XMSN VCTRL CALB BIAS GND sg13_hv_nmos w=0.3u l=0.45u $ minimum, passes the low half of VCTRL
XMSP VCTRL CAL_H BIAS AVIN sg13_hv_pmos w=0.3u l=0.4u $ minimum, passes the high half of VCTRL
XMSG BIAS CAL_H GND GND sg13_hv_nmos w=0.3u l=0.45u $ minimum, holds the gates at GND

* Amplify ring swing
XMIN X IN AVIN AVIN sg13_hv_pmos w=3u l=0.4u $ beats the limited sink over the whole VCTRL range
XMSK X BIAS SK GND sg13_hv_nmos w=6u l=4u $ three times MNC, sets the falling edge and the trip point
XMSL SK AVIN GND GND sg13_hv_nmos w=1u l=4u $ limits the sink near 50 uA so the input wins at the top of VCTRL

* Buffer to full swing
XP1 Y X AVIN AVIN sg13_hv_pmos w=1u l=0.4u $ strong, raises the threshold to catch the slow fall of X early
XN1 Y X GND GND sg13_hv_nmos w=0.3u l=2u $ long L, limits shoot-through while X slews
XP2 OUT Y AVIN AVIN sg13_hv_pmos w=2u l=0.4u $ drives about 20 fF in 1 ns
XN2 OUT Y GND GND sg13_hv_nmos w=1u l=0.45u $ drives about 20 fF in 1 ns

* Kick X across the threshold
XCK OUT X cap_cmim w=1.8u l=1.8u $ about 5 fF, as large as the X node

* Park during calibration
XMHX X CAL_H GND GND sg13_hv_nmos w=0.3u l=0.45u $ minimum, OUT low

* Estimate wire loads
XWX X GND cparasitic c=1f
XWY Y GND cparasitic c=1f
XWO OUT GND cparasitic c=3f
XWB BIAS GND cparasitic c=2f
.ends
