pa60 odd mode: opposite kicks into the two bases, idle and at P1dB drive
.include $ROOT/benches/oddmode_kick.spice

.control
save xpa.xcore.base_a xpa.xcore.base_b xpa.xcore.coll_a xpa.xcore.coll_b

* odd-mode impedance between the bases, then the collectors, printed only
alter itest_base acmag=1
ac lin 219 1e9 110e9
let zbase = v(xpa.xcore.base_a) - v(xpa.xcore.base_b)
let rez_base_ohm = vecmin(real(zbase))
print rez_base_ohm
alter itest_base acmag=0
alter itest_coll acmag=1
ac lin 219 1e9 110e9
let zcoll = v(xpa.xcore.coll_a) - v(xpa.xcore.coll_b)
let rez_coll_ohm = vecmin(real(zcoll))
print rez_coll_ohm
alter itest_coll acmag=0

* kick response, idle and driven, for benches/odd_growth.py
tran 0.23148148p 2.15n 0 0.23148148p
linearize xpa.xcore.coll_a xpa.xcore.coll_b
wrdata odd_idle.txt xpa.xcore.coll_a xpa.xcore.coll_b
alterparam rfdrive = 0.894
reset
tran 0.23148148p 2.15n 0 0.23148148p
linearize xpa.xcore.coll_a xpa.xcore.coll_b
wrdata odd_drive.txt xpa.xcore.coll_a xpa.xcore.coll_b
.endc
.end
