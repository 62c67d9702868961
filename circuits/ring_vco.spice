* Ring VCO
.subckt ring_vco AVIN GND VCTRL CAL_H CLK1R CLK2R

* Invert calibration
XMCI1 CALB CAL_H AVIN AVIN sg13_hv_pmos w=0.3u l=0.4u $ minimum, drives two gates
XMCI2 CALB CAL_H GND GND sg13_hv_nmos w=0.3u l=0.45u $ minimum

* Cut MNC gate from VCTRL
XMSN VCTRL CALB GATE GND sg13_hv_nmos w=0.3u l=0.45u $ minimum, passes the low half of VCTRL
XMSP VCTRL CAL_H GATE AVIN sg13_hv_pmos w=0.3u l=0.4u $ minimum, passes the high half of VCTRL
XMSG GATE CAL_H GND GND sg13_hv_nmos w=0.3u l=0.45u $ minimum, holds the gate at GND

* Set ring current
XMNC VS GATE GND GND sg13_hv_nmos w=2u l=4u $ long L for a wide log-linear range, copied by the amplifier bias

* Hold VCTRL below the stage's current peak
* Above the ceiling a copy of MNC outruns a reference, CY rises and the sink pulls VCTRL down, so
* the ring, the clock shifters and the amplifier's adaptive copy all stop below the frequency at
* which the stage's current folds back.
XMCC CM GATE GND GND sg13_hv_nmos w=0.6u l=8u $ copy of MNC
XMCD CM CM AVIN AVIN sg13_hv_pmos w=2u l=2u $ copy's mirror diode
XMCM CY CM AVIN AVIN sg13_hv_pmos w=2u l=2u $ copy into CY

* Reference from a long PMOS at full drive
* Its current falls with temperature about as fast as the phase drivers' speed does. It runs only
* as far as the copy or a raised CY lets it, so nothing flows at light load, and a sink that has
* pulled VCTRL low still lets go.
XMRE RP CM AVIN AVIN sg13_hv_pmos w=8u l=2u $ lets the reference run to four times the copy
XMRH RP CYB AVIN AVIN sg13_hv_pmos w=2u l=2u $ lets it run while CY is up
XMRP RN GND RP AVIN sg13_hv_pmos w=0.6u l=44u $ sets the ceiling, 24.6 MHz at ss, 2.0 V and 85 C, below the stage's 28 MHz peak
XMRN RN RN GND GND sg13_hv_nmos w=2u l=4u
XMRS CY RN GND GND sg13_hv_nmos w=2u l=4u $ reference out of CY

* Sense a raised CY
XMYP CYB CY AVIN AVIN sg13_hv_pmos w=0.3u l=10u $ weak, so CYB falls near the sink's threshold
XMYN CYB CY GND GND sg13_hv_nmos w=0.6u l=1u

* Integrate the excess
XMCR CY CAL_H GND GND sg13_hv_nmos w=0.3u l=0.45u $ holds CY low in calibration
XCY CY GND cap_cmim w=12u l=12u $ 0.22 pF, dominant pole of the ceiling loop

* Sink VCTRL
* The sink works through a device on the ring's gate, so it never pulls VCTRL below about one
* threshold, and while the ring is stopped only that device's drain loads VCTRL.
XMSK VQ CY GND GND sg13_hv_nmos w=32u l=0.45u ng=4 $ wide, so CY stays near its threshold
XMSD VCTRL GATE VQ GND sg13_hv_nmos w=24u l=0.45u ng=4 $ wide, so it passes 100 uA of pull-up near the ceiling

* Add first-stage delay
XMP0 AVIN N1 AVIN AVIN sg13_hv_pmos w=3u l=0.4u $ with XMN0, twice the tap-node charge on N1 for the 16-stage equivalent
XMN0 VS N1 VS GND sg13_hv_nmos w=2u l=0.45u $ with XMP0, twice the tap-node charge on N1

* Build ring, taps eight stage delays apart
XP1 N1 N15 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u $ near minimum, charge per cycle
XN1 N1 N15 VS GND sg13_hv_nmos w=0.4u l=0.45u $ near minimum, charge per cycle
XP2 N2 N1 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN2 N2 N1 VS GND sg13_hv_nmos w=0.4u l=0.45u
XP3 N3 N2 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN3 N3 N2 VS GND sg13_hv_nmos w=0.4u l=0.45u
XP4 CLK1R N3 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN4 CLK1R N3 VS GND sg13_hv_nmos w=0.4u l=0.45u
XP5 N5 CLK1R AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN5 N5 CLK1R VS GND sg13_hv_nmos w=0.4u l=0.45u
XP6 N6 N5 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN6 N6 N5 VS GND sg13_hv_nmos w=0.4u l=0.45u
XP7 N7 N6 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN7 N7 N6 VS GND sg13_hv_nmos w=0.4u l=0.45u
XP8 N8 N7 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN8 N8 N7 VS GND sg13_hv_nmos w=0.4u l=0.45u
XP9 N9 N8 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN9 N9 N8 VS GND sg13_hv_nmos w=0.4u l=0.45u
XP10 N10 N9 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN10 N10 N9 VS GND sg13_hv_nmos w=0.4u l=0.45u
XP11 N11 N10 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN11 N11 N10 VS GND sg13_hv_nmos w=0.4u l=0.45u
XP12 CLK2R N11 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN12 CLK2R N11 VS GND sg13_hv_nmos w=0.4u l=0.45u
XP13 N13 CLK2R AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN13 N13 CLK2R VS GND sg13_hv_nmos w=0.4u l=0.45u
XP14 N14 N13 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN14 N14 N13 VS GND sg13_hv_nmos w=0.4u l=0.45u
XP15 N15 N14 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XN15 N15 N14 VS GND sg13_hv_nmos w=0.4u l=0.45u


* Estimate wire loads
XW1 N1 GND cparasitic c=1f
XW2 N2 GND cparasitic c=1f
XW3 N3 GND cparasitic c=1f
XW4 CLK1R GND cparasitic c=1f
XW5 N5 GND cparasitic c=1f
XW6 N6 GND cparasitic c=1f
XW7 N7 GND cparasitic c=1f
XW8 N8 GND cparasitic c=1f
XW9 N9 GND cparasitic c=1f
XW10 N10 GND cparasitic c=1f
XW11 N11 GND cparasitic c=1f
XW12 CLK2R GND cparasitic c=1f
XW13 N13 GND cparasitic c=1f
XW14 N14 GND cparasitic c=1f
XW15 N15 GND cparasitic c=1f
XWS VS GND cparasitic c=10f
XWG GATE GND cparasitic c=2f
XWCM CM GND cparasitic c=2f
XWCY CY GND cparasitic c=3f
XWCYB CYB GND cparasitic c=1f
XWRP RP GND cparasitic c=1f
XWRN RN GND cparasitic c=2f
XWVQ VQ GND cparasitic c=3f
.ends
