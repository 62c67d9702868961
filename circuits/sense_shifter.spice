* Sense shifter, VCTRL sign to 1.2 V

.subckt sense_shifter VDDL GND VCTRL HOLD_H PRE_H SENSE

* Compare VCTRL with the trip point
* The comparator runs from HOLD_H, which sits at VIN through the search and at ground in RUN.
* From VDDL both thick-oxide devices sat in weak inversion at ss, and the precharge held VCTRL
* through about 3.6 Mohm, so the amplifier's own current set the precharge level.
XN1 X1 VCTRL GND GND sg13_hv_nmos w=0.3u l=2u       $ long, both stages draw 3 uA at the trip point (tt)
XP1 X1 VCTRL HOLD_H HOLD_H sg13_hv_pmos w=0.6u l=2u
XN2 X2 X1 GND GND sg13_hv_nmos w=0.3u l=2u          $ same trip point as the first stage
XP2 X2 X1 HOLD_H HOLD_H sg13_hv_pmos w=0.6u l=2u

* Park the comparator once HOLD has fallen
XHBN HB HOLD_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XHBP HB HOLD_H VDDL VDDL sg13_hv_pmos w=0.6u l=0.40u   $ off while HOLD_H sits above VDDL
XPD1 X1 HB GND GND sg13_hv_nmos w=0.3u l=0.45u
XPD2 X2 HB GND GND sg13_hv_nmos w=0.3u l=0.45u

* Short input to output for the precharge
XNP VCTRL PRE_H X1 GND sg13_hv_nmos w=0.5u l=0.45u  $ sets VCTRL to the true trip point, 1 fF on VCTRL

* Cancel the switch's charge on VCTRL
* XNP dumps its channel charge onto VCTRL as PRE_H falls. A shorted dummy on the inverse edge
* takes it back, and its inverter runs from HOLD_H as the comparator does.
XPBN PREB PRE_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XPBP PREB PRE_H HOLD_H HOLD_H sg13_hv_pmos w=0.6u l=0.40u
XND VCTRL PREB VCTRL GND sg13_hv_nmos w=0.3u l=0.45u   $ 0.6x XNP, residual kick within 0.8 mV

* Shift down to the logic domain
XN3 X3 X2 GND GND sg13_hv_nmos w=1u l=0.45u         $ thick oxide, X2 reaches VIN
XP3 X3 X2 VDDL VDDL sg13_hv_pmos w=2u l=0.40u
XN4 SENSE X3 GND GND sg13_lv_nmos w=0.5u l=0.13u
XP4 SENSE X3 VDDL VDDL sg13_lv_pmos w=1u l=0.13u

* Wire loads
XW1 VCTRL GND cparasitic c=2f
XW2 X1 GND cparasitic c=2f
XW3 X2 GND cparasitic c=2f
XW4 PREB GND cparasitic c=1f

.ends sense_shifter
