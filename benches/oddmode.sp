pa60 odd mode between the two bases and between the two collectors
.include $ROOT/benches/pa60_pins.spice

rsource rfin 0 50
rload rfout 0 50

* Floating test sources reach the core's nets by their hierarchical names.
* Each drives 1 A ac into the a side and out of the b side.
itest_base xpa.xcore.base_b xpa.xcore.base_a dc 0 ac 0
itest_coll xpa.xcore.coll_b xpa.xcore.coll_a dc 0 ac 0

* 1 ps kick into base_a alone
ikick 0 xpa.xcore.base_a dc 0 pulse(0 10m 20p 0.2p 0.2p 1p 1)

.options method=gear
.control
save xpa.xcore.base_a xpa.xcore.base_b xpa.xcore.coll_a xpa.xcore.coll_b

* odd-mode impedance between the bases
alter itest_base acmag=1
ac lin 219 1e9 110e9
let zbase = v(xpa.xcore.base_a) - v(xpa.xcore.base_b)
let rez_base_ohm = vecmin(real(zbase))
print rez_base_ohm
set rez_base = "$&rez_base_ohm"

* and between the collectors
alter itest_base acmag=0
alter itest_coll acmag=1
ac lin 219 1e9 110e9
let zcoll = v(xpa.xcore.coll_a) - v(xpa.xcore.coll_b)
let rez_coll_ohm = vecmin(real(zcoll))
print rez_coll_ohm
let rez_min_ohm = $rez_base
if rez_coll_ohm < rez_min_ohm
  let rez_min_ohm = rez_coll_ohm
end
print rez_min_ohm

* kick response of the collector difference, early and late windows
tran 0.1p 420p 0 0.1p
let vodd = abs(v(xpa.xcore.coll_a) - v(xpa.xcore.coll_b))
meas tran odd_early max vodd from=20p to=120p
meas tran odd_late max vodd from=320p to=420p
let odd_decay = odd_late/odd_early
print odd_decay
.endc
.end
