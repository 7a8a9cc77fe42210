pa60 supply rejection by path: buffer, DAC and chokes fed apart
.include $ROOT/spice/pa60_core.spice

* One supply for DC. Each branch has its own 0 V source, and the ac drive
* is moved from one branch to the next, so each path's share shows alone.
vsupply supply 0 {vdd}
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n
vbranch_buffer vdd vdd_buffer dc 0 ac 0
vbranch_dac vdd vdd_dac dc 0 ac 0
vbranch_core vdd vdd_core dc 0 ac 0

* reference current, PTAT, and mid-scale code at the DAC's supply
biref iref 0 i=10u*(temper+273.15)/300.15
rirefpin iref 0 1meg
cirefpin iref 0 0.5p
ven en 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* pa60's blocks as in the top, with the supply split
xdac rep ibuf iref en trim4 trim3 trim2 trim1 trim0 vdd_dac 0 trim_dac
xrep rep 0 bias_replica
xrfil rep rep_f 0 replica_filter
xbuf rep_f vbias vbias ibuf en vdd_buffer 0 bias_buffer
xcore rfin rfout vdd_core 0 vbias pa60_core
rsource rfin 0 50
rload rfout 0 50

.nodeset v(rep)=0.9 v(rep_f)=0.9 v(vbias)=0.9 v(xcore.b_a)=0.9 v(xcore.b_b)=0.9
+ v(xrep.xq1.t)=10 v(xrep.xq2.t)=10 v(xcore.xunit_a.xq1.t)=16 v(xcore.xunit_a.xq2.t)=16 v(xcore.xunit_a.xq3.t)=16 v(xcore.xunit_a.xq4.t)=16 v(xcore.xunit_b.xq1.t)=16 v(xcore.xunit_b.xq2.t)=16 v(xcore.xunit_b.xq3.t)=16 v(xcore.xunit_b.xq4.t)=16
.options method=gear
.control
alter vbranch_buffer acmag=1
ac lin 1 10meg 10meg
let buffer_path_db = vdb(xcore.base_a)
print buffer_path_db
alter vbranch_buffer acmag=0
alter vbranch_dac acmag=1
ac lin 1 10meg 10meg
let dac_path_db = vdb(xcore.base_a)
print dac_path_db
alter vbranch_dac acmag=0
alter vbranch_core acmag=1
ac lin 1 10meg 10meg
let choke_path_db = vdb(xcore.base_a)
print choke_path_db
alter vbranch_buffer acmag=1
alter vbranch_dac acmag=1
ac lin 1 10meg 10meg
let all_paths_db = vdb(xcore.base_a)
print all_paths_db
.endc
.end
