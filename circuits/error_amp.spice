* Error amplifier

.subckt error_amp AVIN GND VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM

* Control inverters
XCI1 CALB CAL_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XCI2 CALB CAL_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XBI1 BOOSTB BOOST_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XBI2 BOOSTB BOOST_H GND GND sg13_hv_nmos w=0.3u l=0.45u

* Bias core
XMC1 VBNC VBNC GND GND sg13_hv_nmos w=8u l=2u          $ deep weak inversion at 50 nA
XMC2 VBPC VBNC RS GND sg13_hv_nmos w=8u l=2u m=8       $ 8x MC1, 70 mV across RC at tt
XMC3 VBNC VBPC AVIN AVIN sg13_hv_pmos w=2u l=8u        $ long L for supply rejection
XMC4 VBPC VBPC AVIN AVIN sg13_hv_pmos w=2u l=8u
XRC RS GND GND rhigh w=0.5u l=560u                     $ 1.7 Mohm, 40 nA at tt

* Start the core
* The leaker runs always and feeds MC1, so the core has no zero-current state. One short
* channel keeps its transit time well under the 1 us that the logic waits for the bias.
XMS1 AVIN GND VBNC AVIN sg13_hv_pmos w=0.15u l=80u     $ about 40 nA, 0.6 us transit

* Kick the core on a fast ramp
* The leaker alone needs about 10 us to charge the 1 pF of core gates, so a supply step
* couples STX high and pulls the PMOS gates down until VBNC rises and releases it.
XSK1 AVIN STX cap_cmim w=6u l=6u                       $ 54 fF against 3 fF on STX
XSK2 STX VBNC GND GND sg13_hv_nmos w=1u l=0.45u        $ clears the kick once the core runs
XSK3 VBPC STX GND GND sg13_hv_nmos w=1u l=0.45u        $ about 20 uA into the core while kicked

* Adaptive bias line
XMPA IREF_TRIM IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=8u m=4   $ four units, master of the line
XMCA IREF_TRIM VBNC GND GND sg13_hv_nmos w=8u l=2u     $ copy of the core, floor of the line
XMN9 IREF_TRIM G9 GND GND sg13_hv_nmos w=6u l=4u       $ 3x MNC, 3 uA of amplifier at the 1 mA VCTRL (0.7 V, tt)
XMCB BSW VBNC GND GND sg13_hv_nmos w=8u l=2u m=2       $ boost adds twice the core
XMBS IREF_TRIM BOOST_H BSW GND sg13_hv_nmos w=1u l=0.45u

* Adaptive gate switch
XG9N VCTRL CALB G9 GND sg13_hv_nmos w=1u l=0.45u
XG9P VCTRL CAL_H G9 AVIN sg13_hv_pmos w=1u l=0.4u
XG9L G9 CAL_H GND GND sg13_hv_nmos w=0.5u l=0.45u

* Negative input switches
XINN VOUT CALB VN GND sg13_hv_nmos w=1u l=0.45u
XINP VOUT CAL_H VN AVIN sg13_hv_pmos w=1u l=0.4u
XICN VREF CAL_H VN GND sg13_hv_nmos w=1u l=0.45u
XICP VREF CALB VN AVIN sg13_hv_pmos w=1u l=0.4u

* Soft start
XMSS SS VBPC AVIN AVIN sg13_hv_pmos w=2u l=8u          $ core copy, 1.1 V in about 6 us
XCSS SS GND cap_cmim w=10u l=10u                       $ 0.15 pF plus the MPS gate
XSSU SS CALB AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XSSD1 SS SOFT_H SSD GND sg13_hv_nmos w=0.6u l=0.45u
XSSD2 SSD CALB GND GND sg13_hv_nmos w=0.6u l=0.45u
XVCD VCTRL SOFT_H GND GND sg13_hv_nmos w=1u l=0.45u

* Input pair
XMPT TAIL IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=8u   $ one unit, a quarter of the line
XMPR TRIMP VREF TAIL TAIL sg13_hv_pmos w=20u l=2u      $ weak inversion up to 0.3 uA
XMPS TRIMP SS TAIL TAIL sg13_hv_pmos w=20u l=2u        $ soft-start twin of MPR
XMPN TRIMN VN TAIL TAIL sg13_hv_pmos w=20u l=2u

* Output branch
XMPO1 NG IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=8u    $ one unit, equal to the tail
XMPO2 VCTRL IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=8u

* Self-biased cascode mirror
XMN1 NG NG TRIMP GND sg13_hv_nmos w=100u l=1u ng=4     $ 25x MN3, holds the folding nodes near 60 mV
XMN2 VCTRL NG TRIMN GND sg13_hv_nmos w=100u l=1u ng=4
XMN3 TRIMP NG GND GND sg13_hv_nmos w=8u l=2u           $ weak inversion up to 1 uA
XMN4 TRIMN NG GND GND sg13_hv_nmos w=8u l=2u

* Compensation
XCCS VCTRL CALB CCT GND sg13_hv_nmos w=2u l=0.45u
XCCP VCTRL CAL_H CCT AVIN sg13_hv_pmos w=2u l=0.4u
XCC CCT CCB cap_cmim w=182.5u l=182.5u                 $ C_c 50 pF, the low end of the range, for slew
XRZ CCB NG GND GND sg13_hv_nmos w=3u l=2u              $ R_z, triode, 0.375x MN3 for gm R_z near 0.5

* Slew boost reference
XBR0 BPS BOOSTB AVIN AVIN sg13_hv_pmos w=2u l=0.4u
XBR1 VBNB VBPC BPS AVIN sg13_hv_pmos w=2u l=8u m=20    $ 20x core, 1 uA
XBR2 VBNB VBNB GND GND sg13_hv_nmos w=4u l=2u
XBR3 VBPB VBNB GND GND sg13_hv_nmos w=4u l=2u
XBR4 VBPB VBPB AVIN AVIN sg13_hv_pmos w=4u l=2u
XBR5 VBNB BOOSTB GND GND sg13_hv_nmos w=0.5u l=0.45u
XBR6 VBPB BOOST_H AVIN AVIN sg13_hv_pmos w=0.5u l=0.4u

* Slew detector
* The sinks draw about the whole detector tail, so both sides stay low and the boost is
* idle. A 20 mV threshold needs sinks at 65% of the tail, which these narrow devices miss.
XDT DTAIL VBPB AVIN AVIN sg13_hv_pmos w=0.8u l=2u      $ 0.2 uA
XDN DN VN DTAIL DTAIL sg13_hv_pmos w=4u l=1u
XDP DP VREF DTAIL DTAIL sg13_hv_pmos w=4u l=1u
XDSN DN VBNB GND GND sg13_hv_nmos w=0.52u l=2u         $ near the full tail, see above
XDSP DP VBNB GND GND sg13_hv_nmos w=0.52u l=2u
XDLN DN BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u
XDLP DP BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u
XDU UP DN GND GND sg13_hv_nmos w=1u l=0.45u
XDUL UP VBPB AVIN AVIN sg13_hv_pmos w=0.4u l=2u        $ 0.1 uA load
XDUH UP BOOST_H AVIN AVIN sg13_hv_pmos w=0.5u l=0.4u

* Slew outputs
XSD1 PDX VBNB GND GND sg13_hv_nmos w=4u l=2u m=50      $ 50 uA
XSD2 VCTRL DP PDX GND sg13_hv_nmos w=10u l=0.45u
XSU1 PUX VBPB AVIN AVIN sg13_hv_pmos w=4u l=2u m=50    $ 50 uA
XSU2 VCTRL UP PUX AVIN sg13_hv_pmos w=10u l=0.4u

* Park the boost nodes while BOOST is low
* Without these the detector tail and both output sources float between off devices, which
* stalled the simulator's time step next to the inputs.
XPK1 DTAIL BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u
XPK2 PDX BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u
XPK3 PUX BOOST_H AVIN AVIN sg13_hv_pmos w=0.3u l=0.4u
XPK4 BPS BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u

* Wire loads
XW1 VCTRL GND cparasitic c=10f
XW2 TRIMP GND cparasitic c=5f
XW3 TRIMN GND cparasitic c=5f
XW4 NG GND cparasitic c=5f
XW5 IREF_TRIM GND cparasitic c=10f
XW6 VN GND cparasitic c=5f
XW7 SS GND cparasitic c=3f

.ends error_amp
