* Sense shifter, VCTRL sign to 1.2 V

.subckt sense_shifter VDDL GND VCTRL HOLD_H PRE_H SENSE

* Compare VCTRL with the trip point
XN1 X1 VCTRL NF GND sg13_hv_nmos w=1u l=0.45u      $ thick oxide, VCTRL reaches VIN
XP1 X1 VCTRL VDDL VDDL sg13_hv_pmos w=2u l=0.40u

* Disable once HOLD has fallen
* In RUN VCTRL sits near the inverter's trip point, where it drew up to 16 uA at ff. The footer
* opens and the pull-up parks X1 high, so SENSE reads low and nothing flows from VDDL.
XNF NF HOLD_H GND GND sg13_hv_nmos w=2u l=0.45u    $ twice XN1, shifts the trip point by a few mV only
XPH X1 HOLD_H VDDL VDDL sg13_hv_pmos w=0.5u l=0.40u $ off while HOLD_H sits above VDDL

* Short input to output for the precharge
XNP VCTRL PRE_H X1 GND sg13_hv_nmos w=0.5u l=0.45u  $ sets VCTRL to the true trip point, 1 fF on VCTRL

* Cancel the switch's charge on VCTRL
* XNP dumps its channel charge onto VCTRL as PRE_H falls, about -10 mV on the released node.
* A shorted dummy on the inverse edge takes it back. Its inverter runs from HOLD_H, which sits at
* VIN through the search and at ground once HOLD has fallen, so nothing flows from VDDL in RUN.
XPBN PREB PRE_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XPBP PREB PRE_H HOLD_H HOLD_H sg13_hv_pmos w=0.6u l=0.40u
XND VCTRL PREB VCTRL GND sg13_hv_nmos w=0.3u l=0.45u   $ 0.6x XNP, residual kick within 1.1 mV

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
XW3 NF GND cparasitic c=1f
XW4 PREB GND cparasitic c=1f

.ends sense_shifter
