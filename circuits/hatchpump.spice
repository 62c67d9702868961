* hatchpump top level

.subckt hatchpump PVIN AVIN VOUT GND VREF VDDL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HOLD CAL BOOST SOFT PRE SENSE

* Shift the logic controls to VIN
XST4 AVIN VDDL GND TRIM4 T4_H bit_shifter
XST3 AVIN VDDL GND TRIM3 T3_H bit_shifter
XST2 AVIN VDDL GND TRIM2 T2_H bit_shifter
XST1 AVIN VDDL GND TRIM1 T1_H bit_shifter
XST0 AVIN VDDL GND TRIM0 T0_H bit_shifter
XSHOLD AVIN VDDL GND HOLD HOLD_H bit_shifter
XSCAL AVIN VDDL GND CAL CAL_H bit_shifter
XSBOOST AVIN VDDL GND BOOST BOOST_H bit_shifter
XSSOFT AVIN VDDL GND SOFT SOFT_H bit_shifter
XSPRE AVIN VDDL GND PRE PRE_H bit_shifter

* Error amplifier and trim
XAMP AVIN GND VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM error_amp
XDAC AVIN GND IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H trim_dac
XSENSE VDDL GND VCTRL HOLD_H PRE_H SENSE sense_shifter

* Oscillator and clock shifters
XVCO AVIN GND VCTRL CAL_H CLK1R CLK2R ring_vco
XCS1 AVIN GND VCTRL CAL_H CLK1R CLK1 clock_shifter
XCS2 AVIN GND VCTRL CAL_H CLK2R CLK2 clock_shifter

* Interleaved power stage
XPD1 PVIN GND CLK1 HOLD_H G11A G12A G13A G14A G11B G12B G13B G14B phase_driver
XPD2 PVIN GND CLK2 HOLD_H G21A G22A G23A G24A G21B G22B G23B G24B phase_driver
XPC1 PVIN VOUT GND G11A G12A G13A G14A G11B G12B G13B G14B power_cell
XPC2 PVIN VOUT GND G21A G22A G23A G24A G21B G22B G23B G24B power_cell

* Output tank
XTANK VOUT GND cap_cmim w=1316u l=1316u   $ 2.6 nF, 22 mV packet ripple at 2.4 V

* Wire loads
XWV VCTRL GND cparasitic c=20f
XWC1 CLK1 GND cparasitic c=20f
XWC2 CLK2 GND cparasitic c=20f
XWH HOLD_H GND cparasitic c=30f
XWCAL CAL_H GND cparasitic c=30f
XWR VREF GND cparasitic c=20f

.ends hatchpump
