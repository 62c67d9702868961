* Logic level shifter, 1.2 V to VIN

.subckt bit_shifter AVIN VDDL GND IN OUT_H

* Split the input in the logic domain
XNI INB IN GND GND sg13_lv_nmos w=0.5u l=0.13u
XPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u

* Flip the cross-coupled pair
XN1 XB IN GND GND sg13_hv_nmos w=2u l=0.45u      $ 1.08 V of gate drive at ss must beat the PMOS
XN2 XT INB GND GND sg13_hv_nmos w=2u l=0.45u
XP1 XB XT AVIN AVIN sg13_hv_pmos w=0.3u l=1u      $ weak keeper, no static current once flipped
XP2 XT XB AVIN AVIN sg13_hv_pmos w=0.3u l=1u

* Buffer the output
XN3 OUT_H XB GND GND sg13_hv_nmos w=1u l=0.45u
XP3 OUT_H XB AVIN AVIN sg13_hv_pmos w=2u l=0.40u

* Wire loads
XW1 XB GND cparasitic c=2f
XW2 XT GND cparasitic c=2f
XW3 OUT_H GND cparasitic c=10f

.ends bit_shifter
