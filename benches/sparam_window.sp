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
* both units' feeds scaled from their values in pa60_core
* (ngspice 45 crashes on a variable inside an @ reference, so each is written out)
let value = @l.xpa.xcore.lb_a[inductance]*feed_b
alter l.xpa.xcore.lb_a = $&value
let value = @l.xpa.xcore.lc_a[inductance]*feed_c
alter l.xpa.xcore.lc_a = $&value
let value = @l.xpa.xcore.le_a[inductance]*feed_e
alter l.xpa.xcore.le_a = $&value
let value = @l.xpa.xcore.lb_b[inductance]*feed_b
alter l.xpa.xcore.lb_b = $&value
let value = @l.xpa.xcore.lc_b[inductance]*feed_c
alter l.xpa.xcore.lc_b = $&value
let value = @l.xpa.xcore.le_b[inductance]*feed_e
alter l.xpa.xcore.le_b = $&value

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
