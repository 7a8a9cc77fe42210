pa60 60 GHz tone at -15 dBm available, bias running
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

* 50 ohm source with 0.1125 V EMF amplitude (-15 dBm available), 50 ohm load
vsignal signal 0 dc 0 sin(0 0.1125 60e9)
rsignal signal rfin 50
rload rfout 0 50

.options method=gear
.control
save v(rfout) v(rfin)
tran 0.1p 300p 0 0.1p

* 60 GHz component over the last 12 cycles
let phase = 2*pi*60e9*time
let vcos = v(rfout)*cos(phase)
let vsin = v(rfout)*sin(phase)
meas tran out_cos integ vcos from=100p to=300p
meas tran out_sin integ vsin from=100p to=300p
let vout_peak = 2*sqrt(out_cos^2 + out_sin^2)/200p
let pout = vout_peak^2/(2*50)
let pavail = 0.1125^2/(8*50)
let gain_db = 10*log10(pout/pavail)
print gain_db
.endc
.end
