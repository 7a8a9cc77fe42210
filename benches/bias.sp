pa60 bias point at mid-scale, taken from a transient
.include $ROOT/benches/pa60_pins.spice

rsource rfin 0 50
rload rfout 0 50

.options method=gear reltol=1e-4
.control
op
let iq_op_ma = -1000 * i(vsupply)
let vbias_op_v = v(xpa.vbias)
print iq_op_ma

* output PMOS saturation margin
* PSP gives a PMOS's vds and vdss as positive source-drain values.
let vsd_m6_v = @n.xpa.xbuf.xm6.nsg13_lv_pmos[vds]
let vdsat_m6_v = @n.xpa.xbuf.xm6.nsg13_lv_pmos[vdss]
let sat_margin_m6_mv = 1000 * (vsd_m6_v - vdsat_m6_v)
print vsd_m6_v vdsat_m6_v sat_margin_m6_mv
set iq_op = "$&iq_op_ma"
set vbias_op = "$&vbias_op_v"

* A true operating point holds still over 2 us. A false one drifts, and the
* check at the end then voids the run.
tran 2n 2u
meas tran iq_tran avg i(vsupply) from=1.5u to=2u
meas tran rep_v avg v(xpa.rep) from=1.5u to=2u
meas tran vbias_v avg v(xpa.vbias) from=1.5u to=2u
let iq_ma = -1000 * iq_tran
let follow_error_signed_mv = 1000 * (vbias_v - rep_v)
let follow_error_mv = abs(follow_error_signed_mv)
let op_drift_mv = 1000 * abs(vbias_v - $vbias_op)
print iq_ma follow_error_signed_mv follow_error_mv op_drift_mv
if abs(iq_ma - $iq_op) > 0.002 * abs(iq_ma) | op_drift_mv > 0.5
  echo "Error: the operating point disagrees with the settled transient"
end
.endc
.end
