* trim DAC into the bias replica, all 32 codes


vsupply vdd 0 dc {vdd} ac 1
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

xdac out ibuf iref en trim4 trim3 trim2 trim1 trim0 vdd 0 trim_dac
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

* mid-scale and full-scale points of the sweep
let vrep16 = v(rep)[32]
let ibuf16 = i(vibuf)[32]
let isupply16 = -i(vsupply)[32]
let vsd31 = v(vdd)[62] - v(out)[62]
let bottom = v(xdac.mid_fix)[62] - v(out)[62]
let bottom = min(bottom, v(xdac.mid0)[62] - v(out)[62])
let bottom = min(bottom, v(xdac.mid1)[62] - v(out)[62])
let bottom = min(bottom, v(xdac.mid2)[62] - v(out)[62])
let bottom = min(bottom, v(xdac.mid3)[62] - v(out)[62])
let vsdbottom31 = min(bottom, v(xdac.mid4)[62] - v(out)[62])
let iout31 = iout[31]
let iout31more = isweep[63]

* supply ripple at mid-scale, on the replica node and behind its filter
alter vcode dc = 16
op
ac lin 1 10meg 10meg
let ripple_rep = vdb(rep)
let ripple_filtered = vdb(filtered)
setplot dc1
let ripple_rep = ac1.ripple_rep
let ripple_filtered = ac1.ripple_filtered

let lsb = (iout[31] - iout[0])/31
let dnl = (iout[1,31] - iout[0,30])/lsb - 1
let dnl_max = vecmax(abs(dnl))
let code0 = 1e3*iout[0]
let code16 = 1e3*iout[16]
let code31 = 1e3*iout[31]
let loss = 100*(iout31more - iout31)/iout31more
let overhead = 1e6*(isupply16 - iout[16])
let ibuf_ua = 1e6*ibuf16
echo "iout_code0_ma = $&code0"
echo "iout_code16_ma = $&code16"
echo "iout_code31_ma = $&code31"
echo "dnl_max_lsb = $&dnl_max"
echo "vrep_v = $&vrep16"
echo "vsd_min_v = $&vsd31"
echo "vsd_bottom_min_v = $&vsdbottom31"
echo "headroom_loss_pct = $&loss"
echo "overhead_ua = $&overhead"
echo "ibuf_ua = $&ibuf_ua"
echo "vdd_to_rep_10mhz_db = $&ripple_rep"
echo "vdd_to_filtered_10mhz_db = $&ripple_filtered"
.endc
.end
