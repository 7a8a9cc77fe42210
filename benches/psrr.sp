pa60 supply rejection to the unit bases at 10 MHz
.include $ROOT/benches/pa60_pins.spice

rsource rfin 0 50
rload rfout 0 50

.options method=gear reltol=1e-4
.control
alter vsupply acmag=1
ac dec 20 1meg 100meg
let rejection_a = vdb(vdd) - vdb(xpa.xcore.base_a)
let rejection_b = vdb(vdd) - vdb(xpa.xcore.base_b)
let rejection_vbias = vdb(vdd) - vdb(xpa.vbias)
let rejection_rep = vdb(vdd) - vdb(xpa.rep_f)
wrdata psrr.txt rejection_a rejection_b
meas ac psrr_a_db find rejection_a at=10meg
meas ac psrr_b_db find rejection_b at=10meg
meas ac psrr_vbias_db find rejection_vbias at=10meg
meas ac psrr_rep_f_db find rejection_rep at=10meg
meas ac psrr_1meg_db find rejection_a at=1meg
let psrr_db = min(psrr_a_db, psrr_b_db)
print psrr_db
.endc
.end
