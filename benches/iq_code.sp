pa60 quiescent current against trim code, all 32 codes
.include $ROOT/spice/pa60.spice

* supply with its lumped source impedance
vsupply supply 0 dc {vdd}
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n

* reference current, PTAT
biref iref 0 i=10u*(temper+273.15)/300.15
rirefpin iref 0 1meg
cirefpin iref 0 0.5p
ven en 0 {vdd}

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

xpa rfin rfout vdd 0 iref en trim4 trim3 trim2 trim1 trim0 pa60
rsource rfin 0 50
rload rfout 0 50

* same starts as benches/pa60_pins.spice, against NaN from the replica's self-heating
.nodeset v(xpa.rep)=0.9 v(xpa.rep_f)=0.9 v(xpa.vbias)=0.9 v(xpa.xcore.b_a)=0.9 v(xpa.xcore.b_b)=0.9
+ v(xpa.xrep.xq1.t)=10 v(xpa.xrep.xq2.t)=10
+ v(xpa.xcore.xunit_a.xq1.t)=16 v(xpa.xcore.xunit_a.xq2.t)=16 v(xpa.xcore.xunit_a.xq3.t)=16 v(xpa.xcore.xunit_a.xq4.t)=16
+ v(xpa.xcore.xunit_b.xq1.t)=16 v(xpa.xcore.xunit_b.xq2.t)=16 v(xpa.xcore.xunit_b.xq3.t)=16 v(xpa.xcore.xunit_b.xq4.t)=16

.options method=gear reltol=1e-4
.control
* One swept analysis steps from code to code, so no code starts its
* operating point from nothing.
dc vcode 0 31 1
let iq_ma = -1000 * i(vsupply)
wrdata iq_code.txt iq_ma

let iq_code0 = iq_ma[0]
let iq_code16 = iq_ma[16]
let iq_code31 = iq_ma[31]
let steps = iq_ma[1,31] - iq_ma[0,30]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
echo "iq_code0_ma = $&iq_code0"
echo "iq_code16_ma = $&iq_code16"
echo "iq_code31_ma = $&iq_code31"
echo "iq_step_min_ma = $&step_min"
echo "iq_step_max_ma = $&step_max"
.endc
.end
