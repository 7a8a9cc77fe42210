pa60 bias buffer loop gain with its real load
.include $ROOT/spice/line.spice
.include $ROOT/spice/pa60_core.spice

* supply with its impedance
vsupply supply 0 {vdd}
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n

* reference current, PTAT, and mid-scale code
biref iref 0 i=10u*(temper+273.15)/300.15
rirefpin iref 0 1meg
cirefpin iref 0 0.5p
ven en 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* bias chain
xdac rep ibuf iref en trim4 trim3 trim2 trim1 trim0 vdd 0 trim_dac
xrep rep 0 bias_replica
xrfil rep rep_f 0 replica_filter
xbuf rep_f inn vbias ibuf en vdd 0 bias_buffer

* The loop is broken by a series source between the output and inn. inn is a
* gate, so the ratio of the two sides is the loop gain.
vinject inn vbias dc 0 ac 1

.nodeset v(rep)=0.9 v(rep_f)=0.9 v(vbias)=0.9 v(xcore.b_a)=0.9 v(xcore.b_b)=0.9
+ v(xrep.xq1.t)=10 v(xrep.xq2.t)=10 v(xcore.xunit_a.xq1.t)=16 v(xcore.xunit_a.xq2.t)=16 v(xcore.xunit_a.xq3.t)=16 v(xcore.xunit_a.xq4.t)=16 v(xcore.xunit_b.xq1.t)=16 v(xcore.xunit_b.xq2.t)=16 v(xcore.xunit_b.xq3.t)=16 v(xcore.xunit_b.xq4.t)=16

* rf path as the load
xcore rfin rfout vdd 0 vbias pa60_core
rsource rfin 0 50
rload rfout 0 50

.options method=gear reltol=1e-4
.control
ac dec 20 1k 1g
let loop = -v(vbias) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac dc_phase_deg find loop_phase at=1k
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover
let pm_deg = 180 + phase_at_crossover
let ugf_mhz = crossover / 1e6
print pm_deg ugf_mhz

* A negative loop gain at DC means the operating point sits on an unstable
* branch (the first stage out of saturation), whatever its magnitude.
if abs(dc_phase_deg) > 90
  echo "Error: the loop gain is negative at DC"
end
.endc
.end
