pa60 power-up from zero supply and reference, at mid-scale and at full scale
.include $ROOT/spice/pa60.spice

.param code=16
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* supply and reference ramp together over 1 us
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n
biref iref 0 i=10u*(temper+273.15)/300.15*min(1, time/1u)
rirefpin iref 0 1meg
cirefpin iref 0 0.5p

* enable and trim pins follow the supply
een en 0 supply 0 1
etrim4 trim4 0 supply 0 {bit4}
etrim3 trim3 0 supply 0 {bit3}
etrim2 trim2 0 supply 0 {bit2}
etrim1 trim1 0 supply 0 {bit1}
etrim0 trim0 0 supply 0 {bit0}

xpa rfin rfout vdd 0 iref en trim4 trim3 trim2 trim1 trim0 pa60
rsource rfin 0 50
rload rfout 0 50

.options method=gear reltol=1e-4
.control
setplot const
let settle = vector(2)
let k = 0
foreach code 16 31
  alterparam code = $code
  reset
  tran 2n 15u 0 5n
  meas tran iq_final avg i(vsupply) from=13u to=15u
  meas tran vbias_final avg v(xpa.vbias) from=13u to=15u
  let current_error = abs(i(vsupply) / iq_final - 1)
  let bias_error = abs(v(xpa.vbias) - vbias_final)
  meas tran t_current when current_error=0.01 fall=last
  meas tran t_bias when bias_error=2m fall=last
  let settle_code = 1e6 * max(t_current, t_bias)
  let iq_code = -1000 * iq_final
  echo "settle_us_code$code = $&settle_code"
  echo "iq_ma_code$code = $&iq_code"
  let const.settle[k] = settle_code
  let k = k + 1
end
setplot const
let settle_us = vecmax(settle)
print settle_us
.endc
.end
