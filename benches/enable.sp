pa60 enable: off-state supply current, then settling after EN rises
.include $ROOT/spice/pa60.spice

* supply with its lumped source impedance
vsupply supply 0 dc {vdd}
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n

* The reference generator keeps sinking IREF through its own 1 Mohm while EN
* is low, which is the case that the enable must cover.
biref iref 0 i=10u*(temper+273.15)/300.15
rirefpin iref 0 1meg
cirefpin iref 0 0.5p

* EN low for 4 us, then a 10 ns edge; mid-scale code
ven en 0 pwl(0 0 4u 0 4.01u {vdd})
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xpa rfin rfout vdd 0 iref en trim4 trim3 trim2 trim1 trim0 pa60
rsource rfin 0 50
rload rfout 0 50

.options method=gear reltol=1e-4
.control
tran 2n 16u 0 5n
meas tran i_off avg i(vsupply) from=3u to=4u
meas tran vbias_off max v(xpa.vbias) from=3u to=4u
meas tran iq_final avg i(vsupply) from=14u to=16u
meas tran vbias_final avg v(xpa.vbias) from=14u to=16u
let current_error = abs(i(vsupply) / iq_final - 1)
let bias_error = abs(v(xpa.vbias) - vbias_final)
meas tran t_current when current_error=0.01 fall=last
meas tran t_bias when bias_error=2m fall=last
let off_ua = -1e6 * i_off
let enable_settle_us = 1e6 * max(t_current, t_bias) - 4
let iq_ma = -1000 * iq_final
print off_ua vbias_off enable_settle_us iq_ma
.endc
.end
