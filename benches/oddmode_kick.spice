* Surroundings of the odd-mode kick: pa60 between 50 ohm ports, opposite 1 ps
* current kicks into the two bases at 100 ps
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

ikick_a 0 xpa.xcore.base_a dc 0 pulse(0 10m 100p 0.2p 0.2p 1p 1)
ikick_b xpa.xcore.base_b 0 dc 0 pulse(0 10m 100p 0.2p 0.2p 1p 1)

* Trapezoidal at 72 steps a carrier period (0.23 ps): gear would damp a
* 40 GHz ring by itself, and a whole period lets the carrier cancel.
.options method=trap reltol=1e-4
