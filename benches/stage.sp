* Power cell and phase driver bench

.param fsw=20meg vout_set=0.9 ncyc=40
.param tper={1/fsw} tstop={ncyc*tper} tmeas={(ncyc-10)*tper}

* Supplies
VPIN PVIN 0 {vdd}
VDRV PDRV 0 {vdd}
VOUTS VOUT 0 {vout_set}

* Clock and hold through their drivers' resistance
VCK CKS 0 pulse(0 {vdd} {tper/4} 1n 1n {tper/2-1n} {tper})
RCK CKS CLK 500
VHOLD HOLD_H 0 0

* Device under test
XDRV PDRV 0 CLK HOLD_H G1A G2A G3A G4A G1B G2B G3B G4B phase_driver
XCELL PVIN VOUT 0 G1A G2A G3A G4A G1B G2B G3B G4B power_cell

.option method=gear reltol=1e-4
.save v(CLK) v(G1A) v(G2A) v(G3A) v(G4A) v(G1B) v(G2B) v(G3B) v(G4B) v(xcell.bota) v(xcell.botb) i(VOUTS) i(VDRV) i(VPIN)
.tran 1n {tstop}

* Dead times of half A around one late clock period
.param trise={(ncyc-2)*tper+tper/4-0.2n} tfall={(ncyc-2)*tper+3*tper/4-0.2n}
.meas tran t_g4a_off when v(G4A)={vdd/2} fall=1 td={trise}
.meas tran t_g2a_off when v(G2A)={vdd/2} fall=1 td={trise}
.meas tran t_g3a_on when v(G3A)={vdd/2} rise=1 td={trise}
.meas tran t_g1a_on when v(G1A)={vdd/2} fall=1 td={trise}
.meas tran t_g3a_off when v(G3A)={vdd/2} fall=1 td={tfall}
.meas tran t_g1a_off when v(G1A)={vdd/2} rise=1 td={tfall}
.meas tran t_g4a_on when v(G4A)={vdd/2} rise=1 td={tfall}
.meas tran t_g2a_on when v(G2A)={vdd/2} rise=1 td={tfall}
.meas tran dead_s3_s4 param='(t_g4a_on-t_g3a_off)*1e9'
.meas tran dead_s1_s4 param='(t_g4a_on-t_g1a_off)*1e9'
.meas tran lead_s4_s2_ns param='(t_g2a_on-t_g4a_on)*1e9'
.meas tran dead_s4_s3 param='(t_g3a_on-t_g4a_off)*1e9'
.meas tran dead_s2_s1 param='(t_g1a_on-t_g2a_off)*1e9'
.meas tran dead_min_ns param='min(min(dead_s3_s4,dead_s1_s4),min(dead_s4_s3,dead_s2_s1))'
.meas tran dead_max_ns param='max(max(dead_s3_s4,dead_s1_s4),max(dead_s4_s3,dead_s2_s1))'

* Plates, output and charge
.meas tran bota_min min v(xcell.bota) from={tmeas} to={tstop}
.meas tran botb_min min v(xcell.botb) from={tmeas} to={tstop}
.meas tran bottom_min_v param='min(bota_min,botb_min)'
.meas tran iout_avg avg i(VOUTS) from={tmeas} to={tstop}
.meas tran iout_ma param='iout_avg*1e3'
.meas tran idrv_avg avg i(VDRV) from={tmeas} to={tstop}
.meas tran gate_charge_pc param='-idrv_avg*tper*1e12'
.meas tran ipin_avg avg i(VPIN) from={tmeas} to={tstop}
.meas tran ipin_ma param='-ipin_avg*1e3'
.end
