* Sense shifter, VCTRL sign to 1.2 V

.subckt sense_shifter VDDL GND VCTRL PRE_H SENSE

* Compare VCTRL with the trip point
XN1 X1 VCTRL GND GND sg13_hv_nmos w=1u l=0.45u      $ thick oxide, VCTRL reaches VIN
XP1 X1 VCTRL VDDL VDDL sg13_hv_pmos w=2u l=0.40u

* Short input to output for the precharge
XNP VCTRL PRE_H X1 GND sg13_hv_nmos w=0.5u l=0.45u  $ sets VCTRL to the true trip point, 1 fF on VCTRL

* Square up in the logic domain
XN2 X2 X1 GND GND sg13_lv_nmos w=0.5u l=0.13u
XP2 X2 X1 VDDL VDDL sg13_lv_pmos w=1u l=0.13u
XN3 X3 X2 GND GND sg13_lv_nmos w=0.5u l=0.13u
XP3 X3 X2 VDDL VDDL sg13_lv_pmos w=1u l=0.13u
XN4 SENSE X3 GND GND sg13_lv_nmos w=0.5u l=0.13u
XP4 SENSE X3 VDDL VDDL sg13_lv_pmos w=1u l=0.13u

* Wire loads
XW1 VCTRL GND cparasitic c=2f
XW2 X1 GND cparasitic c=2f

.ends sense_shifter
