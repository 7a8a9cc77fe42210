pa60 S-parameters, 1 to 110 GHz, bias running
.include $ROOT/benches/pa60_pins.spice

* ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.include $ROOT/benches/sparam_measure.spice
.end
