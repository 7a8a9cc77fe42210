* trim_dac alone into the bias replica, all 32 codes
.include $ROOT/build/xschem/bias_replica.spice
.include $ROOT/build/xschem/replica_filter.spice


vsupply vdd 0 dc {vdd}
ven en 0 {vdd}

* PTAT reference sink with its output resistance and pin capacitance
biref iref 0 i={10u*(temper+273.15)/300.15}
riref iref 0 1meg
ciref iref 0 1p

* trim pins from static CMOS levels, decoded from a swept code
* The half count keeps floor() away from its steps at the sweep's integer points.
vcode code 0 0
btrim0 t0 0 v={vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
btrim1 t1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
btrim2 t2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
btrim3 t3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
btrim4 t4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k
rtrim3 t3 trim3 1k
rtrim4 t4 trim4 1k

xdac out ibuf iref_pin en trim4 trim3 trim2 trim1 trim0 vdd 0 trim_dac
vref iref_pin iref 0
vmeas out rep 0
xrep rep 0 bias_replica
xfilter rep filtered 0 replica_filter

* The replica's self-heating gives NaN from a cold start, and every op then
* falls back to gmin stepping.
.nodeset v(rep)=0.9 v(xrep.xq1.t)=5 v(xrep.xq2.t)=5

* buffer bias load, an NMOS diode like the buffer's own
vibuf ibuf load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1 as=0.88p ad=0.76p ps=6.76u pd=4.76u

.options method=gear reltol=1e-4

.control
* Every code, each at the nominal output and with the output 0.3 V lower
* to show the sources saturated. One swept analysis steps from code to
* code, so no code starts its operating point from nothing.
dc vmeas 0 -0.3 -0.3 vcode 0 31 1
let isweep = i(vmeas)
let iout = vector(32)
let k = 0
while k < 32
  let index = 2*k
  let iout[k] = isweep[index]
  let k = k + 1
end
let iout31 = iout[31]
let iout31more = isweep[63]

let lsb = (iout[31] - iout[0])/31
let step = (iout[1,31] - iout[0,30])/lsb
let dnl_max = vecmax(abs(step - 1))
let step_min = vecmin(step)
let step_max = vecmax(step)
let lsb_ua = 1e6*lsb
let code0 = 1e3*iout[0]
let code31 = 1e3*iout[31]
let loss = 100*(iout31more - iout31)/iout31more

* supply, reference and buffer currents at code 31, and the current gain there
let isupply = -i(vsupply)
let iref = i(vref)
let ibranch = i(vibuf)
let ivdd31 = 1e3*isupply[62]
let iref31 = 1e6*iref[62]
let ibuf31 = 1e6*ibranch[62]
let gain31 = iout31/iref[62]
echo "iout_code0_ma = $&code0"
echo "iout_code31_ma = $&code31"
echo "lsb_ua = $&lsb_ua"
echo "dnl_max_lsb = $&dnl_max"
echo "step_min_lsb = $&step_min"
echo "step_max_lsb = $&step_max"
echo "headroom_loss_pct = $&loss"
echo "ivdd_code31_ma = $&ivdd31"
echo "iref_ua = $&iref31"
echo "ibuf_ua = $&ibuf31"
echo "gain_code31 = $&gain31"
.endc
.end
