pa60 bias point at mid-scale, taken from a transient
.include $ROOT/spice/pa60.spice

* supply with its impedance
vsupply supply 0 {vdd}
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n

* reference current, PTAT, and mid-scale code
biref iref 0 i=10u*(temper+273.15)/300.15
rirefpin iref 0 1meg
cirefpin iref 0 0.5p
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xpa rfin rfout vdd 0 iref trim4 trim3 trim2 trim1 trim0 pa60

* Start the operating point near the bias voltage and the devices' own
* temperature rise. From the default start the self-heating of the replica
* gives NaN in the operating point at ff_hot and at 85 C.
.nodeset v(xpa.rep)=0.9 v(xpa.rep_f)=0.9 v(xpa.vbias)=0.9
+ v(xpa.xrep.xq1.t)=10 v(xpa.xrep.xq2.t)=10 v(xpa.xcore.xunit_a.xq1.t)=16 v(xpa.xcore.xunit_a.xq2.t)=16 v(xpa.xcore.xunit_a.xq3.t)=16 v(xpa.xcore.xunit_a.xq4.t)=16 v(xpa.xcore.xunit_b.xq1.t)=16 v(xpa.xcore.xunit_b.xq2.t)=16 v(xpa.xcore.xunit_b.xq3.t)=16 v(xpa.xcore.xunit_b.xq4.t)=16

rsource rfin 0 50
rload rfout 0 50

.options method=gear reltol=1e-4
.control
op
let iq_op_ma = -1000 * i(vsupply)
let vbias_op_v = v(xpa.vbias)
print iq_op_ma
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
