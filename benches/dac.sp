* trim DAC into the bias replica, all 32 codes

.param code=16
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

vsupply vdd 0 dc {vdd} ac 1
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
let vrep16 = 0
let ibuf16 = 0
let isupply16 = 0
let vsd31 = 0
let vsdbottom31 = 0
let iout31 = 0
let iout31more = 0
let ripple_rep = 0
let ripple_filtered = 0

let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let const.iout[k] = i(vmeas)
  if k = 16
    let const.vrep16 = v(rep)
    let const.ibuf16 = i(vibuf)
    let const.isupply16 = -i(vsupply)
  end
  if k = 31
    let const.vsd31 = v(vdd) - v(out)
    let bottom = v(xdac.mid_fix) - v(out)
    let bottom = min(bottom, v(xdac.mid0) - v(out))
    let bottom = min(bottom, v(xdac.mid1) - v(out))
    let bottom = min(bottom, v(xdac.mid2) - v(out))
    let bottom = min(bottom, v(xdac.mid3) - v(out))
    let const.vsdbottom31 = min(bottom, v(xdac.mid4) - v(out))
    let const.iout31 = i(vmeas)
    * the ammeter drops the output node by 0.3 V for one point, to show the sources saturated
    alter vmeas dc = -0.3
    op
    let const.iout31more = i(vmeas)
    alter vmeas dc = 0
  end
  let k = k + 1
end

* supply ripple at mid-scale, on the replica node and behind its filter
alterparam code = 16
reset
op
ac lin 1 10meg 10meg
let const.ripple_rep = vdb(rep)
let const.ripple_filtered = vdb(filtered)

setplot const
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
