pa60 S-parameters, 1 to 110 GHz, bias running
.include $ROOT/spice/pa60.spice

* supply with its lumped source impedance
vsupply supply 0 {vdd}
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n

* reference current, PTAT, and mid-scale code
biref iref 0 i=10u*(temper+273.15)/300.15
rirefpin iref 0 1meg
cirefpin iref 0 0.5p
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xpa rfin rfout vdd 0 iref trim4 trim3 trim2 trim1 trim0 pa60

* Start the operating point near the bias voltage and the devices' own
* temperature rise. From the default start the self-heating of the replica
* gives NaN in the operating point at ff_hot and at 85 C.
.nodeset v(xpa.rep)=0.9 v(xpa.rep_f)=0.9 v(xpa.vbias)=0.9
+ v(xpa.xrep.xq1.t)=10 v(xpa.xrep.xq2.t)=10 v(xpa.xcore.xunit_a.xq1.t)=16 v(xpa.xcore.xunit_a.xq2.t)=16 v(xpa.xcore.xunit_a.xq3.t)=16 v(xpa.xcore.xunit_a.xq4.t)=16 v(xpa.xcore.xunit_b.xq1.t)=16 v(xpa.xcore.xunit_b.xq2.t)=16 v(xpa.xcore.xunit_b.xq3.t)=16 v(xpa.xcore.xunit_b.xq4.t)=16

* ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 219 1e9 110e9

* gain and match at 60 GHz
let s21db = db(s_2_1)
let s11db = db(s_1_1)
meas sp s21_db find s21db at=60e9
meas sp s11_db find s11db at=60e9

* Rollett K and mu from the S-parameters
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let loop = mag(s_1_2*s_2_1)
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*loop)
let s11conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*s11conj) + loop)
let k_min = vecmin(real(k))
let mu_min = vecmin(real(mu))
print k_min mu_min
.endc
.end
