* Power cell, symmetric 2:1 pair

.subckt power_cell PVIN VOUT GND G1A G2A G3A G4A G1B G2B G3B G4B

* Flying halves
XCA TOPA BOTA cap_cmim w=182.5u l=182.5u   $ 50 pF, a quarter of the 200 pF flying total
XCB TOPB BOTB cap_cmim w=182.5u l=182.5u   $ 50 pF, anti-phase half

* Bottom-plate estimates
XBPA BOTA GND cparasitic c=0.5p   $ 1% of the half, Metal5 plate over substrate
XBPB BOTB GND cparasitic c=0.5p

* Half A switches
XS1A TOPA G1A PVIN PVIN sg13_hv_pmos w=76u l=0.40u ng=8     $ 104 ohm at ss, sized with S3 for a 200 ohm series path
XS2A TOPA G2A VOUT VOUT sg13_hv_nmos w=48u l=0.45u ng=6     $ 1.1 V of drive at ss, 145 ohm
XS3A BOTA G3A VOUT BOTA sg13_hv_nmos w=72u l=0.45u ng=8     $ body on its own plate, 96 ohm at ss
XS4A BOTA G4A GND GND sg13_hv_nmos w=42u l=0.45u ng=6       $ 3x S2 conductance, holds the plate at 0 V
XIA2 VOUT PVIN GND isolbox l=12u w=14u                       $ p-well of S2A
XIA3 BOTA PVIN GND isolbox l=12u w=18u                       $ p-well of S3A, a bottom-plate load

* Half B switches
XS1B TOPB G1B PVIN PVIN sg13_hv_pmos w=76u l=0.40u ng=8
XS2B TOPB G2B VOUT VOUT sg13_hv_nmos w=48u l=0.45u ng=6
XS3B BOTB G3B VOUT BOTB sg13_hv_nmos w=72u l=0.45u ng=8
XS4B BOTB G4B GND GND sg13_hv_nmos w=42u l=0.45u ng=6
XIB2 VOUT PVIN GND isolbox l=12u w=14u
XIB3 BOTB PVIN GND isolbox l=12u w=18u

* Plate wiring
XWTA TOPA GND cparasitic c=20f
XWTB TOPB GND cparasitic c=20f

.ends power_cell
