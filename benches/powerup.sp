pa60 power-up from zero supply and reference
.include $ROOT/spice/pa60.spice

* supply and reference ramp together over 1 us
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n
biref iref 0 i=10u*(temper+273.15)/300.15*min(1, time/1u)
rirefpin iref 0 1meg
cirefpin iref 0 0.5p

* trim pins follow the supply at mid-scale
etrim4 trim4 0 supply 0 1
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xpa rfin rfout vdd 0 iref trim4 trim3 trim2 trim1 trim0 pa60
rsource rfin 0 50
rload rfout 0 50

.options method=gear reltol=1e-4
.control
tran 2n 15u 0 5n
meas tran iq_final avg i(vsupply) from=13u to=15u
meas tran vbias_final avg v(xpa.vbias) from=13u to=15u
let current_error = abs(i(vsupply) / iq_final - 1)
let bias_error = abs(v(xpa.vbias) - vbias_final)
meas tran t_current when current_error=0.01 fall=last
meas tran t_bias when bias_error=2m fall=last
let settle_us = 1e6 * max(t_current, t_bias)
let iq_ma = -1000 * iq_final
print settle_us iq_ma
.endc
.end
