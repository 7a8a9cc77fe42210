* pa60 at mid-scale with its supply and reference, for the benches
.include ../spice/pa60.spice

* supply with its lumped source impedance
vsupply supply 0 dc {vdd} ac 0
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n

* reference current, PTAT, and mid-scale code
biref iref 0 i=10u*(temper+273.15)/300.15
rirefpin iref 0 1meg
cirefpin iref 0 0.5p
ven en 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xpa rfin rfout vdd 0 iref en trim4 trim3 trim2 trim1 trim0 pa60

* Start the operating point near the bias voltage and the devices' own
* temperature rise. From the default start the self-heating of the replica
* gives NaN in the operating point at ff_hot and at 85 C, and some mismatch
* samples at ff with wcs passives fail unless the units' bases start there too.
.nodeset v(xpa.rep)=0.9 v(xpa.rep_f)=0.9 v(xpa.vbias)=0.9 v(xpa.xcore.b_a)=0.9 v(xpa.xcore.b_b)=0.9
+ v(xpa.xrep.xq1.t)=10 v(xpa.xrep.xq2.t)=10
+ v(xpa.xcore.xunit_a.xq1.t)=16 v(xpa.xcore.xunit_a.xq2.t)=16 v(xpa.xcore.xunit_a.xq3.t)=16 v(xpa.xcore.xunit_a.xq4.t)=16
+ v(xpa.xcore.xunit_b.xq1.t)=16 v(xpa.xcore.xunit_b.xq2.t)=16 v(xpa.xcore.xunit_b.xq3.t)=16 v(xpa.xcore.xunit_b.xq4.t)=16
