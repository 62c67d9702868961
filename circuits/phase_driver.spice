* Phase driver, non-overlap and taper

.subckt phase_driver PVIN GND CLK HOLD_H G1A G2A G3A G4A G1B G2B G3B G4B

* Buffer the clock
XIN CLK CLKB PVIN GND GND pd_inv wn=0.6u wp=1.2u    $ about 5 fF on the clock shifter
XBUF CLKB CLKP PVIN GND GND pd_inv wn=0.6u wp=1.2u

* Cross-couple the two phases
XNOR1 CLKB FB2 HOLD_H PH1 PVIN GND pd_nor3
XNOR2 CLKP FB1 HOLD_H PH2 PVIN GND pd_nor3

* Delay the feedback
XD1A PH1 D1A PVIN GND pd_slow
XD1B D1A D1B PVIN GND pd_slow
XD1C D1B D1C PVIN GND pd_slow
XD1D D1C FB1 PVIN GND pd_slow
XD2A PH2 D2A PVIN GND pd_slow
XD2B D2A D2B PVIN GND pd_slow
XD2C D2B D2C PVIN GND pd_slow
XD2D D2C FB2 PVIN GND pd_slow

* Hold S2 back behind S4
XE1A PH1 E1A PVIN GND GND pd_inv wn=0.3u wp=0.6u
XE1B E1A E1B PVIN GND GND pd_inv wn=0.3u wp=0.6u
XE2A PH2 E2A PVIN GND GND pd_inv wn=0.3u wp=0.6u
XE2B E2A E2B PVIN GND GND pd_inv wn=0.3u wp=0.6u
XL1 PH1 E1B LATE1B PVIN GND pd_nand2
XL2 PH2 E2B LATE2B PVIN GND pd_nand2

* Hold S2's pull-up weak for the first microseconds after HOLD falls
* While VOUT is far below VIN/2 each packet meets VOUT with about VIN - 2 VOUT across it, and a
* fast S2 edge pulls the bottom plate below ground through S4's drop. EN charges from a weak
* current once HOLD_H falls and is reset while it is high, so nothing flows once it has settled.
XENP EN HOLD_H PVIN PVIN sg13_hv_pmos w=0.3u l=20u   $ about 0.5 uA over the corners
XENN EN HOLD_H GND GND sg13_hv_nmos w=0.3u l=0.45u
XENC EN GND cap_cmim w=30u l=30u                     $ 1.4 pF, about 3 us to the inverter's trip
XENI EN ENB PVIN GND GND pd_inv wn=0.3u wp=0.3u

* Invert the phases for the PMOS
XP1 PH1 PH1B PVIN GND GND pd_inv wn=1u wp=2u
XP2 PH2 PH2B PVIN GND GND pd_inv wn=1u wp=2u

* Drive half A, series on PH1
XA1 PH1B G1A PVIN GND GND pd_drive wn=1.5u wp=3u wnf=6u wpf=12u        $ 76 um PMOS gate, about 120 fF
XA3 PH1 G3A PVIN GND GND pd_drive wn=1.5u wp=3u wnf=6u wpf=12u         $ 72 um NMOS gate, about 150 fF
XA4 PH2 G4A PVIN GND GND pd_drive wn=1u wp=2u wnf=4u wpf=8u            $ 42 um NMOS gate
XA2 LATE2B G2A ENB PVIN GND pd_s2drive    $ 48 um NMOS gate, NAND drives it directly so S2 turns off with S4

* Drive half B, series on PH2
XB1 PH2B G1B PVIN GND GND pd_drive wn=1.5u wp=3u wnf=6u wpf=12u
XB3 PH2 G3B PVIN GND GND pd_drive wn=1.5u wp=3u wnf=6u wpf=12u
XB4 PH1 G4B PVIN GND GND pd_drive wn=1u wp=2u wnf=4u wpf=8u
XB2 LATE1B G2B ENB PVIN GND pd_s2drive

* Wire loads
XW1 PH1 GND cparasitic c=5f
XW2 PH2 GND cparasitic c=5f
XW3 PH1B GND cparasitic c=5f
XW4 PH2B GND cparasitic c=5f
XW5 G1A GND cparasitic c=10f
XW6 G2A GND cparasitic c=10f
XW7 G3A GND cparasitic c=10f
XW8 G4A GND cparasitic c=10f
XW9 G1B GND cparasitic c=10f
XW10 G2B GND cparasitic c=10f
XW11 G3B GND cparasitic c=10f
XW12 G4B GND cparasitic c=10f

.ends phase_driver

* Inverter with its own low rail
.subckt pd_inv IN OUT VH VL VB wn=1u wp=2u
XMN OUT IN VL VB sg13_hv_nmos w={wn} l=0.45u
XMP OUT IN VH VH sg13_hv_pmos w={wp} l=0.40u
.ends pd_inv

* S2 driver whose pull-up is weak while ENB is high
.subckt pd_s2drive IN OUT ENB VH GND
XMN OUT IN GND GND sg13_hv_nmos w=4u l=0.45u
XMP OUT IN NS VH sg13_hv_pmos w=8u l=0.40u
XME NS ENB VH VH sg13_hv_pmos w=24u l=0.40u    $ three times XMP, so its drop costs little of the edge
XMW NS GND VH VH sg13_hv_pmos w=0.3u l=3u     $ about 4 uA, the gate then rises at about 30 mV/ns
.ends pd_s2drive

* Slow inverter for the dead time
.subckt pd_slow IN OUT VH GND
XMN OUT IN GND GND sg13_hv_nmos w=0.3u l=0.55u  $ long L sets the dead time
XMP OUT IN VH VH sg13_hv_pmos w=0.6u l=0.55u
.ends pd_slow

* Three-input NOR
.subckt pd_nor3 A B C Y VH GND
XMN1 Y A GND GND sg13_hv_nmos w=1u l=0.45u
XMN2 Y B GND GND sg13_hv_nmos w=1u l=0.45u
XMN3 Y C GND GND sg13_hv_nmos w=1u l=0.45u
XMP1 Y A P1 VH sg13_hv_pmos w=6u l=0.40u       $ three in series, so six times the NMOS
XMP2 P1 B P2 VH sg13_hv_pmos w=6u l=0.40u
XMP3 P2 C VH VH sg13_hv_pmos w=6u l=0.40u
.ends pd_nor3

* Two-input NAND
.subckt pd_nand2 A B Y VH GND
XMN1 Y A N1 GND sg13_hv_nmos w=2u l=0.45u    $ drives the S2 output stage directly
XMN2 N1 B GND GND sg13_hv_nmos w=2u l=0.45u
XMP1 Y A VH VH sg13_hv_pmos w=2u l=0.40u
XMP2 Y B VH VH sg13_hv_pmos w=2u l=0.40u
.ends pd_nand2

* Two-stage tapered driver
.subckt pd_drive IN OUT VH VL GND wn=1u wp=2u wnf=4u wpf=8u
XMN1 MID IN GND GND sg13_hv_nmos w={wn} l=0.45u
XMP1 MID IN VH VH sg13_hv_pmos w={wp} l=0.40u
XMN2 OUT MID VL GND sg13_hv_nmos w={wnf} l=0.45u
XMP2 OUT MID VH VH sg13_hv_pmos w={wpf} l=0.40u
.ends pd_drive
