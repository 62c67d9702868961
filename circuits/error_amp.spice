* Error amplifier

.subckt error_amp AVIN GND VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM

* Control inverters
XCI1 CALB CAL_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XCI2 CALB CAL_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XBI1 BOOSTB BOOST_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XBI2 BOOSTB BOOST_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XSI1 SOFTB SOFT_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XSI2 SOFTB SOFT_H GND GND sg13_hv_nmos w=0.3u l=0.45u

* Decode reset and wait, the only states with CAL_H and SOFT_H high
XWP1 WAITB CAL_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XWP2 WAITB SOFT_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XWN1 WAITB SOFT_H WN1 GND sg13_hv_nmos w=0.6u l=0.45u
XWN2 WN1 CAL_H GND GND sg13_hv_nmos w=0.6u l=0.45u

* Decode RAMP, the only state with SOFT_H and BOOST_H high and CAL_H low
XRP1 RAMPB SOFT_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XRP2 RAMPB BOOST_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XRP3 RAMPB CALB AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XRN1 RAMPB SOFT_H RN1 GND sg13_hv_nmos w=0.6u l=0.45u
XRN2 RN1 BOOST_H RN2 GND sg13_hv_nmos w=0.6u l=0.45u
XRN3 RN2 CALB GND GND sg13_hv_nmos w=0.6u l=0.45u
XRI1 RAMPH RAMPB AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XRI2 RAMPH RAMPB GND GND sg13_hv_nmos w=0.3u l=0.45u

* Bias core
XMC1 VBNC VBNC GND GND sg13_hv_nmos w=8u l=2u          $ deep weak inversion at 50 nA
XMC2 VBPC VBNC RS GND sg13_hv_nmos w=8u l=2u m=8       $ 8x MC1, 70 mV across RC at tt
XMC3 VBNC VBPC AVIN AVIN sg13_hv_pmos w=2u l=8u        $ long L for supply rejection
XMC4 VBPC VBPC AVIN AVIN sg13_hv_pmos w=2u l=8u
XRC RS GND GND rhigh w=0.5u l=560u                     $ 1.7 Mohm, 40 nA at tt

* Start the core
* The leaker runs always and feeds MC1, so the core has no zero-current state. One short
* channel keeps its transit time well under the 5 us that the logic waits for the bias.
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

* Pull the line down in reset
* The line carries only the core copy's 40 nA in calibration, so from AVIN it took about
* 15 us to fall to its level after a 5 us supply ramp, and the search ran on a starved
* amplifier. While CAL and SOFT are both high, as only in reset, four core copies pull it
* below its level, so the search starts with more bias rather than less, and the master
* units lift the line back to within 10 mV about 10 us later.
XLK1 IREF_TRIM CAL_H LK1 GND sg13_hv_nmos w=1u l=0.45u
XLK2 LK1 SOFT_H LK2 GND sg13_hv_nmos w=1u l=0.45u
XLK3 LK2 VBNC GND GND sg13_hv_nmos w=8u l=2u m=4        $ four core copies, about 160 nA

* Adaptive gate switch
* G9 follows VCTRL outside the search, so the floor also acts in reset and wait.
XG9N VCTRL CALB G9 GND sg13_hv_nmos w=1u l=0.45u
XG9P VCTRL CAL_H G9 AVIN sg13_hv_pmos w=1u l=0.4u
XG9W VCTRL SOFT_H G9 GND sg13_hv_nmos w=0.5u l=0.45u
XG9L G9 CAL_H G9L GND sg13_hv_nmos w=0.5u l=0.45u
XG9M G9L SOFTB GND GND sg13_hv_nmos w=0.5u l=0.45u

* Negative input switches
XINN VOUT CALB VN GND sg13_hv_nmos w=1u l=0.45u
XINP VOUT CAL_H VN AVIN sg13_hv_pmos w=1u l=0.4u
XICN VREF CAL_H VN GND sg13_hv_nmos w=1u l=0.45u
XICP VREF CALB VN AVIN sg13_hv_pmos w=1u l=0.4u

* Soft start
* PARK holds SS at 0 V, RAMP charges it from VREF through R_SS, an exponential that rounds
* into VREF and moves with the passives only, and RUN and the search pull it well above VREF.
* Only PARK and RAMP have SOFT_H high with CAL_H low, and BOOST_H tells them apart.
XSSU SS CALB AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u      $ fast, SS above VREF before the search
XSSR SS SOFT_H AVIN AVIN sg13_hv_pmos w=0.3u l=10u     $ weak, lifts SS past VREF + 0.25 V in about 1 us
XSSD1 SS SOFT_H SSD1 GND sg13_hv_nmos w=1.5u l=0.45u   $ empties C_SS within the two cycles of PARK
XSSD2 SSD1 CALB SSD2 GND sg13_hv_nmos w=1.5u l=0.45u
XSSD3 SSD2 BOOSTB GND GND sg13_hv_nmos w=1.5u l=0.45u

* Charge SS from VREF in RAMP
* One switch on a decoded gate, since a node between two open switches in series left the
* trim check's DC sweep without a solution.
XRSS VREF SR1 GND rppd w=0.5u l=880u                   $ 0.46 Mohm, R_SS C_SS near 1.5 us
XSRS SR1 RAMPH SS GND sg13_hv_nmos w=2u l=0.45u        $ wide, under 1% of R_SS at ss
XCSS SS GND cap_cmim w=45u l=45u                       $ 3 pF, 15 times the gates on SS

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
XCCW VCTRL SOFT_H CCT GND sg13_hv_nmos w=0.5u l=0.45u   $ joins C_c in reset and wait, small on VCTRL

* C_c, six units at the MIM.g limit
XCC1 CCT CCB cap_cmim w=75u l=75u                      $ 8.4 pF, six make C_c of 50 pF
XCC2 CCT CCB cap_cmim w=75u l=75u
XCC3 CCT CCB cap_cmim w=75u l=75u
XCC4 CCT CCB cap_cmim w=75u l=75u
XCC5 CCT CCB cap_cmim w=75u l=75u
XCC6 CCT CCB cap_cmim w=75u l=75u

* Zero resistor and the boost's proportional path
* R_z is a weak-inversion triode copy of a diode that carries half the tail, so gm R_z
* stays near 0.5 at every bias. It passes 0.7 of the tail before it saturates, so while the
* boost drives C_c its current goes to ground through a bypass device and R_b, a triode
* device of about 3 kohm. The drop across R_b lifts VCTRL by about 0.2 V at the full pull-up
* and lowers it by about 75 mV at the full pull-down at once, a proportional term that damps
* the loop while the boost fires; without it the boost and the tank are two integrators and
* the load step limit-cycled. XRB1 follows a copy of the pull-up mirror, so it turns on with
* the pull-up and lets go last; no bypass gate loads the firing diode DN, whose charging
* delayed the pull-up. The floor's sense node shorts R_z while the floor lifts VCTRL.
XZP ZG IREF_TRIM AVIN AVIN sg13_hv_pmos w=4u l=16u     $ half the tail
XZD ZG ZG GND GND sg13_hv_nmos w=16u l=4u              $ bias diode of R_z
XRZ CCB ZG GND GND sg13_hv_nmos w=22u l=4u             $ 1.4x the diode, gm R_z near 0.5
XRB1 RBS RBN GND GND sg13_hv_nmos w=200u l=0.5u ng=10  $ 2.5x the pull-up, held on by its mirror
XRB2 RBS DP GND GND sg13_hv_nmos w=150u l=0.5u ng=10   $ 150x the firing diode, 2.5x the pull-down
XRBR CCB AVIN RBS GND sg13_hv_nmos w=1.5u l=1u          $ R_b, about 3 kohm in triode
XRB3 CCB FX GND GND sg13_hv_nmos w=4u l=0.45u          $ shorts R_z while the floor lifts VCTRL
XSC RBN PUG AVIN AVIN sg13_hv_pmos w=16u l=0.4u        $ four times the pull-up diode, charges XRB1's gate
XRD RBN RBN GND GND sg13_hv_nmos w=16u l=0.5u          $ gate diode of XRB1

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
* fires once it takes 0.75 of the tail, and its current beyond the sink flows into a firing
* diode. The boost is then in proportion to the error beyond the band, up to the whole
* tail. The positive side sees the lower of VREF and SS.
XDT DTAIL VBPB AVIN AVIN sg13_hv_pmos w=4u l=2u m=4    $ four reference units
XDN DN VN DTAIL DTAIL sg13_hv_pmos w=40u l=1u          $ near weak inversion, band about 40 mV
XDP DP VREF DTAIL DTAIL sg13_hv_pmos w=40u l=1u
XDS DP SS DTAIL DTAIL sg13_hv_pmos w=40u l=1u          $ soft-start twin of XDP
XDSN DN VBNB GND GND sg13_hv_nmos w=4u l=2u m=3        $ three reference units
XDSP DP VBNB GND GND sg13_hv_nmos w=4u l=2u m=3
XDDN DN DN GND GND sg13_hv_nmos w=1u l=0.5u            $ firing diode, up to 0.8 uA
XDDP DP DP GND GND sg13_hv_nmos w=1u l=0.5u
XDLN DN BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u
XDLP DP BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u

* Slew outputs into C_c
* The pull-down mirrors DP's diode 60 times. The pull-up mirrors DN's diode 4 times into
* a PMOS diode and that 20 times again, so it reaches about 64 uA with the whole tail.
XSD CCT DP GND GND sg13_hv_nmos w=60u l=0.5u ng=6      $ 60x XDDP, about 48 uA at most
XSN PUG DN GND GND sg13_hv_nmos w=4u l=0.5u            $ 4x XDDN
XSP PUG PUG AVIN AVIN sg13_hv_pmos w=4u l=0.4u         $ pull-up diode
XSU CCT PUG AVIN AVIN sg13_hv_pmos w=80u l=0.4u ng=8   $ 20x XSP
XSL PUG GND AVIN AVIN sg13_hv_pmos w=0.15u l=50u       $ few-nA leak, holds PUG off between firings

* Park the boost nodes while BOOST is low
* Without these the detector tail and the pull-up gate float between off devices, which
* stalled the simulator's time step next to the inputs.
XPK1 DTAIL BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u
XPK3 PUG BOOST_H AVIN AVIN sg13_hv_pmos w=0.3u l=0.4u
XPK4 BPS BOOSTB GND GND sg13_hv_nmos w=0.3u l=0.45u

* VCTRL floor
* A 12x copy of MNC on G9 compares its current with a fixed fraction of the core. Below the
* floor, FX rises and the follower lifts VCTRL until the copy carries the reference again.
* The floor is off only in the search. In reset and wait it lifts VCTRL and C_c together, so
* C_c already sits at the floor when the search ends.
XFI FX VBPC AVIN AVIN sg13_hv_pmos w=1u l=50u          $ about 4 nA of reference
XFR FX G9 GND GND sg13_hv_nmos w=24u l=4u              $ 12x MNC, ring near 15 kHz at ff on the floor
XFE1 FE2 CAL_H AVIN AVIN sg13_hv_pmos w=1u l=1u
XFE2 FE2 SOFTB AVIN AVIN sg13_hv_pmos w=1u l=1u
XFP FE2 FX VCTRL GND sg13_hv_nmos w=2u l=0.5u          $ small, 2 fF on VCTRL during calibration
XFD1 FX CAL_H FXD GND sg13_hv_nmos w=0.3u l=0.45u
XFD2 FXD SOFTB GND GND sg13_hv_nmos w=0.3u l=0.45u

* Speed the floor in reset and wait
* The reference alone moves FX at 0.1 V/us, too slow to lift C_c within the wait, so a
* quarter core copy adds two and a half times its current while CAL_H and SOFT_H are both
* high. FX lags the lift, so C_c settles 120 to 160 mV above the floor. One switch on a decoded
* gate, since a node between two open switches next to FX left the open-loop bench without an
* operating point at tt.
XFW1 FW1 VBPC AVIN AVIN sg13_hv_pmos w=1u l=16u        $ quarter of a core copy, about 10 nA
XFW2 FX WAITB FW1 AVIN sg13_hv_pmos w=1u l=1u

* Release the pull-down near the floor
* FX moves only about 0.1 V/us, too slow to stop a boosted fall, so a faster copy at ten
* times the floor's current shunts the pull-down's diode before VCTRL reaches the floor.
XFS FB VBPC AVIN AVIN sg13_hv_pmos w=2u l=8u           $ core copy, about 40 nA
XFQ FB G9 GND GND sg13_hv_nmos w=24u l=4u              $ same copy of MNC as XFR
XFB DP FB GND GND sg13_hv_nmos w=1u l=0.45u

* Wire loads
XW1 VCTRL GND cparasitic c=10f
XW2 TRIMP GND cparasitic c=5f
XW3 TRIMN GND cparasitic c=5f
XW4 NG GND cparasitic c=5f
XW5 IREF_TRIM GND cparasitic c=10f
XW6 VN GND cparasitic c=5f
XW7 SS GND cparasitic c=5f
XW8 CCT GND cparasitic c=10f
XW9 FX GND cparasitic c=2f
XW10 DN GND cparasitic c=3f
XW11 DP GND cparasitic c=3f
XW12 PUG GND cparasitic c=3f
XW13 FB GND cparasitic c=2f

* C_c bottom plate, Metal5 to substrate, 12 aF/um2 over 33,750 um2
XWCB CCB GND cparasitic c=405f

.ends error_amp
