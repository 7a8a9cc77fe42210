* trim_dac alone into the bias replica, all 32 codes
.include $ROOT/build/xschem/bias_replica.spice
.include $ROOT/build/xschem/replica_filter.spice

.param code=16
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

vsupply vdd 0 dc {vdd}
ven en 0 {vdd}

* PTAT reference sink with its output resistance and pin capacitance
biref iref 0 i={10u*(temper+273.15)/300.15}
riref iref 0 1meg
ciref iref 0 1p

* trim pins from static CMOS levels
vtrim0 t0 0 {vdd*bit0}
vtrim1 t1 0 {vdd*bit1}
vtrim2 t2 0 {vdd*bit2}
vtrim3 t3 0 {vdd*bit3}
vtrim4 t4 0 {vdd*bit4}
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k
rtrim3 t3 trim3 1k
rtrim4 t4 trim4 1k

xdac out ibuf iref en trim4 trim3 trim2 trim1 trim0 vdd 0 trim_dac
vmeas out rep 0
xrep rep 0 bias_replica
xfilter rep filtered 0 replica_filter

* buffer bias load, an NMOS diode like the buffer's own
vibuf ibuf load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1 as=0.88p ad=0.76p ps=6.76u pd=4.76u

.options method=gear reltol=1e-4

.control
setplot const
let iout = vector(32)
let iout31 = 0
let iout31more = 0

let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let const.iout[k] = i(vmeas)
  if k = 31
    let const.iout31 = i(vmeas)
    * the ammeter drops the output node by 0.3 V for one point, to show the sources saturated
    alter vmeas dc = -0.3
    op
    let const.iout31more = i(vmeas)
    alter vmeas dc = 0
  end
  let k = k + 1
end

setplot const
let lsb = (iout[31] - iout[0])/31
let step = (iout[1,31] - iout[0,30])/lsb
let dnl_max = vecmax(abs(step - 1))
let step_min = vecmin(step)
let step_max = vecmax(step)
let lsb_ua = 1e6*lsb
let code0 = 1e3*iout[0]
let code31 = 1e3*iout[31]
let loss = 100*(iout31more - iout31)/iout31more
echo "iout_code0_ma = $&code0"
echo "iout_code31_ma = $&code31"
echo "lsb_ua = $&lsb_ua"
echo "dnl_max_lsb = $&dnl_max"
echo "step_min_lsb = $&step_min"
echo "step_max_lsb = $&step_max"
echo "headroom_loss_pct = $&loss"
.endc
.end
