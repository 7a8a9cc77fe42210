pa60 odd mode: opposite kicks into the two bases, idle and at P1dB drive
.include $ROOT/benches/pa60_pins.spice

* 60 GHz source, off for the idle run; rfdrive is the EMF at about the
* input level of P1dB at tt (+3 dBm available)
.param rfdrive=0
vsignal signal 0 dc 0 sin(0 {rfdrive} 60e9)
rsignal signal rfin 50
rload rfout 0 50

* Floating test sources reach the core's nets by their hierarchical names.
* Each drives 1 A ac into the a side and out of the b side.
itest_base xpa.xcore.base_b xpa.xcore.base_a dc 0 ac 0
itest_coll xpa.xcore.coll_b xpa.xcore.coll_a dc 0 ac 0

* opposite 1 ps kicks into the two bases at 100 ps
ikick_a 0 xpa.xcore.base_a dc 0 pulse(0 10m 100p 0.2p 0.2p 1p 1)
ikick_b xpa.xcore.base_b 0 dc 0 pulse(0 10m 100p 0.2p 0.2p 1p 1)

* Trapezoidal at 72 steps a carrier period (0.23 ps): gear would damp a
* 40 GHz ring by itself, and a whole period lets the carrier cancel.
.options method=trap reltol=1e-4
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
tran 0.23148148p 2.1n 0 0.23148148p
linearize xpa.xcore.coll_a xpa.xcore.coll_b
wrdata odd_idle.txt xpa.xcore.coll_a xpa.xcore.coll_b
alterparam rfdrive = 0.894
reset
tran 0.23148148p 2.1n 0 0.23148148p
linearize xpa.xcore.coll_a xpa.xcore.coll_b
wrdata odd_drive.txt xpa.xcore.coll_a xpa.xcore.coll_b
.endc
.end
