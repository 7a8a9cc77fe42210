pa60 gain budget at 60 GHz: where the power goes between the ports and the units
.include $ROOT/benches/pa60_pins.spice

* 50 ohm source of 1 V EMF and a 50 ohm load
vsignal signal 0 dc 0 ac 1
rsignal signal rfin 50
rload rfout 0 50

.options method=gear reltol=1e-4
.control
save all
ac lin 1 60e9 60e9

* power into a branch, from the phasors at its node and through its inductor
let p_avail = 1/(8*50)
let p_in = 0.5*real(v(rfin)*conj((v(signal) - v(rfin))/50))
let p_load = 0.5*mag(v(rfout))^2/50
let p_stub = 0.5*real(v(xpa.xcore.base_a)*conj(i(l.xpa.xcore.xstub_a.x1.xseries.lmain)))
let p_base = 0.5*real(v(xpa.xcore.b_a)*conj(i(l.xpa.xcore.xlb_a.lmain)))
let p_line_in = 0.5*real(v(xpa.xcore.n_in)*conj(i(l.xpa.xcore.xline_in_a.x1.xseries.lmain)))
let p_coll = 0.5*real(v(xpa.xcore.c_a)*conj(i(l.xpa.xcore.xlc_a.lmain)))
let p_choke = 0.5*real(v(xpa.xcore.coll_a)*conj(i(l.xpa.xcore.xchoke_a.x1.xseries.lmain)))
let p_line_out = 0.5*real(v(xpa.xcore.coll_a)*conj(i(l.xpa.xcore.xline_out_a.x1.xseries.lmain)))
print p_avail p_in p_line_in p_stub p_base p_coll p_choke p_line_out p_load

* losses in dB, each unit carries half of the power
let mismatch_in_db = 10*log10(p_avail/p_in)
let dc_block_in_db = 10*log10(p_in/(2*p_line_in))
let line_in_db = 10*log10(p_line_in/(p_base + p_stub))
let stub_db = 10*log10((p_base + p_stub)/p_base)
let unit_gain_db = 10*log10(p_coll/p_base)
let choke_db = 10*log10(p_coll/(p_coll - p_choke))
let line_out_db = 10*log10(p_line_out/(p_load/2))
let collector_node_db = 10*log10((p_coll - p_choke)/p_line_out)
let s21_db = 10*log10(p_load/p_avail)
print mismatch_in_db dc_block_in_db line_in_db stub_db unit_gain_db choke_db collector_node_db line_out_db s21_db
.endc
.end
