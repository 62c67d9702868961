* Trim DAC

.subckt trim_dac AVIN GND IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H

* Bit inverters
XI0P B0 T0_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XI0N B0 T0_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XI1P B1 T1_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XI1N B1 T1_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XI2P B2 T2_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XI2N B2 T2_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XI3P B3 T3_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XI3N B3 T3_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XI4P B4 T4_H AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XI4N B4 T4_H GND GND sg13_hv_nmos w=0.3u l=0.45u

* Fixed half scale
XUF TRIMN IREF_TRIM AVIN AVIN sg13_hv_pmos w=0.4u l=86u m=16   $ 16 LSB, cancels code 10000

* Switched bits
* An open switch left its units' sources floating near VIN, and they kept feeding TRIMP with a
* current that decays as 1/t, about 12 nA 2 us after bit 4 opened. The pull-downs turn them off.
XS0 S0 B0 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XD0 S0 B0 GND GND sg13_hv_nmos w=0.3u l=0.45u         $ empties the units' sources once the bit is off
XU0 TRIMP IREF_TRIM S0 AVIN sg13_hv_pmos w=0.4u l=86u          $ 1 LSB, 0.93% of the tail unit
XS1 S1 B1 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XD1 S1 B1 GND GND sg13_hv_nmos w=0.3u l=0.45u
XU1 TRIMP IREF_TRIM S1 AVIN sg13_hv_pmos w=0.4u l=86u m=2
XS2 S2 B2 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XD2 S2 B2 GND GND sg13_hv_nmos w=0.3u l=0.45u
XU2 TRIMP IREF_TRIM S2 AVIN sg13_hv_pmos w=0.4u l=86u m=4
XS3 S3 B3 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XD3 S3 B3 GND GND sg13_hv_nmos w=0.3u l=0.45u
XU3 TRIMP IREF_TRIM S3 AVIN sg13_hv_pmos w=0.4u l=86u m=8
XS4 S4 B4 AVIN AVIN sg13_hv_pmos w=0.6u l=0.4u
XD4 S4 B4 GND GND sg13_hv_nmos w=0.3u l=0.45u
XU4 TRIMP IREF_TRIM S4 AVIN sg13_hv_pmos w=0.4u l=86u m=16

* Wire loads
XW1 TRIMP GND cparasitic c=3f
XW2 TRIMN GND cparasitic c=3f

.ends trim_dac
