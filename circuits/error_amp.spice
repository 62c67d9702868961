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
* BOOST opens two of the three master units, so the tail, the folding sources, the zero
* device's bias and the trim units all carry three times their share of the same line.
XMPA IREF_TRIM IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=8u      $ master unit kept under BOOST
XMPB IREF_TRIM IREF_TRIM MSW AVIN sg13_hv_pmos w=4u l=8u m=2   $ two master units that BOOST opens
XMPW MSW BOOST_H AVIN AVIN sg13_hv_pmos w=4u l=0.4u    $ wide, 3 mV at the 2 uA of maximum bias
XMPK MSW BOOSTB IREF_TRIM AVIN sg13_hv_pmos w=0.3u l=0.4u  $ parks the open units on the line
XMCA IREF_TRIM VBNC GND GND sg13_hv_nmos w=8u l=2u     $ copy of the core, floor of the line
XMN9 IREF_TRIM G9 GND GND sg13_hv_nmos w=6u l=4u       $ 3x MNC, adaptive share of the line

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
* A steering pair charges SS while SS is below VREF and hands its current to ground as SS
* passes VREF, so the ramp slows over the last 0.2 V and rounds off into VREF.
XMSS SST VBPC AVIN AVIN sg13_hv_pmos w=2u l=8u         $ core copy, sets the ramp rate
XSSA SS SS SST SST sg13_hv_pmos w=1u l=16u             $ strong inversion, steers over about 0.3 V
XSSB GND VREF SST SST sg13_hv_pmos w=1u l=16u
XSSL SS VBPC AVIN AVIN sg13_hv_pmos w=1u l=32u         $ 5 nA, takes SS on to AVIN after the ramp
XCSS SS GND cap_cmim w=12u l=12u                       $ 0.22 pF, 0.9 V in about 5 us at tt
XSSU SS CALB AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XSSD1 SS SOFT_H SSD GND sg13_hv_nmos w=0.6u l=0.45u
XSSD2 SSD CALB GND GND sg13_hv_nmos w=0.6u l=0.45u
XVCD VCTRL SOFT_H GND GND sg13_hv_nmos w=1u l=0.45u

* Input pair
XMPT TAIL IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=8u   $ one line unit, the trim units' reference
XMPR TRIMP VREF TAIL TAIL sg13_hv_pmos w=20u l=2u      $ weak inversion up to 0.3 uA
XMPS TRIMP SS TAIL TAIL sg13_hv_pmos w=20u l=2u        $ soft-start twin of MPR
XMPN TRIMN VN TAIL TAIL sg13_hv_pmos w=20u l=2u

* Folding sources
XMPO1 NG IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=16u   $ half the tail, caps the pull-up below R_z's limit
XMPO2 VCTRL IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=16u

* Self-biased cascode mirror
XMN1 NG NG TRIMP GND sg13_hv_nmos w=100u l=1u ng=4     $ 25x MN3, holds the folding nodes near 75 mV
XMN2 VCTRL NG TRIMN GND sg13_hv_nmos w=100u l=1u ng=4
XMN3 TRIMP NG GND GND sg13_hv_nmos w=16u l=4u          $ 64 um2 for offset, carries the tail
XMN4 TRIMN NG GND GND sg13_hv_nmos w=16u l=4u

* Compensation switch
XCCS VCTRL CALB CCT GND sg13_hv_nmos w=2u l=0.45u
XCCP VCTRL CAL_H CCT AVIN sg13_hv_pmos w=2u l=0.4u

* C_c, six units at the MIM.g limit
XCC1 CCT CCB cap_cmim w=75u l=75u                      $ 8.4 pF, six make C_c of 50 pF
XCC2 CCT CCB cap_cmim w=75u l=75u
XCC3 CCT CCB cap_cmim w=75u l=75u
XCC4 CCT CCB cap_cmim w=75u l=75u
XCC5 CCT CCB cap_cmim w=75u l=75u
XCC6 CCT CCB cap_cmim w=75u l=75u

* Zero resistor
* R_z is a weak-inversion triode copy of a diode that carries half the tail, so gm R_z
* stays near 0.5 at every bias. It passes 0.7 of the tail before it saturates, above the
* amplifier's own pull-up limit of half the tail. Both firing nodes of the slew detector
* short it while the boost drives C_c, and the floor's sense node shorts it while the floor
* lifts VCTRL.
XZP ZG IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=16u     $ half the tail
XZD ZG ZG GND GND sg13_hv_nmos w=16u l=4u              $ bias diode of R_z
XRZ CCB ZG GND GND sg13_hv_nmos w=22u l=4u             $ 1.4x the diode, gm R_z near 0.5
XRB1 CCB DN GND GND sg13_hv_nmos w=20u l=0.45u         $ 10 mV at the full boost current
XRB2 CCB DP GND GND sg13_hv_nmos w=20u l=0.45u
XRB3 CCB FX GND GND sg13_hv_nmos w=4u l=0.45u          $ shorts R_z while the floor lifts VCTRL

* Slew boost reference
XBR0 BPS BOOSTB AVIN AVIN sg13_hv_pmos w=2u l=0.4u
XBR1 VBNB VBPC BPS AVIN sg13_hv_pmos w=2u l=8u m=20    $ 20x core, 0.8 uA unit
XBR2 VBNB VBNB GND GND sg13_hv_nmos w=4u l=2u          $ NMOS reference unit
XBR3 VBPB VBNB GND GND sg13_hv_nmos w=4u l=2u
XBR4 VBPB VBPB AVIN AVIN sg13_hv_pmos w=4u l=2u        $ PMOS reference unit
XBR5 VBNB BOOSTB GND GND sg13_hv_nmos w=0.5u l=0.45u
XBR6 VBPB BOOST_H AVIN AVIN sg13_hv_pmos w=0.5u l=0.4u

* Slew detector
* The tail is four PMOS reference units and each sink three NMOS reference units, so a side
* fires once it takes 0.75 of the tail. The positive side sees the lower of VREF and SS.
XDT DTAIL VBPB AVIN AVIN sg13_hv_pmos w=4u l=2u m=4    $ four reference units
XDN DN VN DTAIL DTAIL sg13_hv_pmos w=40u l=1u          $ near weak inversion, band about 40 mV
XDP DP VREF DTAIL DTAIL sg13_hv_pmos w=40u l=1u
XDS DP SS DTAIL DTAIL sg13_hv_pmos w=40u l=1u          $ soft-start twin of XDP
XDSN DN VBNB GND GND sg13_hv_nmos w=4u l=2u m=3        $ three reference units
XDSP DP VBNB GND GND sg13_hv_nmos w=4u l=2u m=3
XDLN DN BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u
XDLP DP BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u
XDU UP DN GND GND sg13_hv_nmos w=0.5u l=4u            $ weak, trips after XRB1 has shorted R_z
XDUL UP VBPB AVIN AVIN sg13_hv_pmos w=4u l=2u m=2      $ two reference units against XDU
XDUH UP BOOST_H AVIN AVIN sg13_hv_pmos w=0.5u l=0.4u

* Slew outputs into C_c
XSD1 PDX VBNB GND GND sg13_hv_nmos w=4u l=2u m=60      $ 60 units, about 50 uA
XSD2 CCT DP PDX GND sg13_hv_nmos w=4u l=1u             $ a tenth of XRB2, so R_z is shorted first
XSU1 PUX VBPB AVIN AVIN sg13_hv_pmos w=4u l=2u m=60    $ 60 units, about 50 uA
XSU2 CCT UP PUX AVIN sg13_hv_pmos w=10u l=0.4u

* Park the boost nodes while BOOST is low
* Without these the detector tail and both output sources float between off devices, which
* stalled the simulator's time step next to the inputs.
XPK1 DTAIL BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u
XPK2 PDX BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u
XPK3 PUX BOOST_H AVIN AVIN sg13_hv_pmos w=0.3u l=0.4u
XPK4 BPS BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u

* VCTRL floor
* A copy of MN9 on G9 compares its current with a fixed fraction of the core. Below the
* floor, FX rises and the follower lifts VCTRL until the copy carries the reference again.
* Both enable devices are off while CAL_H or SOFT_H is high, and FX is then held low.
XFI FX VBPC AVIN AVIN sg13_hv_pmos w=1u l=50u          $ about 4 nA, ring below 20 kHz at the floor
XFR FX G9 GND GND sg13_hv_nmos w=6u l=4u               $ copy of MN9, 3x MNC
XFE1 FE1 CAL_H AVIN AVIN sg13_hv_pmos w=1u l=1u
XFE2 FE2 SOFT_H FE1 AVIN sg13_hv_pmos w=1u l=1u
XFP FE2 FX VCTRL GND sg13_hv_nmos w=2u l=0.5u          $ small, 2 fF on VCTRL during calibration
XFD1 FX CAL_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XFD2 FX SOFT_H GND GND sg13_hv_nmos w=0.3u l=0.45u

* Wire loads
XW1 VCTRL GND cparasitic c=10f
XW2 TRIMP GND cparasitic c=5f
XW3 TRIMN GND cparasitic c=5f
XW4 NG GND cparasitic c=5f
XW5 IREF_TRIM GND cparasitic c=10f
XW6 VN GND cparasitic c=5f
XW7 SS GND cparasitic c=3f
XW8 CCT GND cparasitic c=10f
XW9 FX GND cparasitic c=2f
XW10 DN GND cparasitic c=3f
XW11 DP GND cparasitic c=3f

* C_c bottom plate, Metal5 to substrate, 12 aF/um2 over 33,750 um2
XWCB CCB GND cparasitic c=405f

.ends error_amp
