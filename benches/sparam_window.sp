pa60 S-parameters with each feed inductance scaled and the trim code set
.include $ROOT/benches/pa60_pins.spice

* ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* feed scales and code, from the row's conditions
.csparam feed_b={feed_b}
.csparam feed_c={feed_c}
.csparam feed_e={feed_e}
.csparam code={code}
.csparam vdd={vdd}

.control
* feed scales of pa60_core, then the trim pins, which a reset would undo
alterparam feed_scale_b = $&feed_b
alterparam feed_scale_c = $&feed_c
alterparam feed_scale_e = $&feed_e
reset

* trim pins at VDD levels
let level = vdd*(floor(code/16) - 2*floor(code/32))
alter @vtrim4[dc] = $&level
let level = vdd*(floor(code/8) - 2*floor(code/16))
alter @vtrim3[dc] = $&level
let level = vdd*(floor(code/4) - 2*floor(code/8))
alter @vtrim2[dc] = $&level
let level = vdd*(floor(code/2) - 2*floor(code/4))
alter @vtrim1[dc] = $&level
let level = vdd*(floor(code/1) - 2*floor(code/2))
alter @vtrim0[dc] = $&level
.endc

.include $ROOT/benches/sparam_measure.spice
.end
