pa_unit alone with the core's feeds, MSG and K at 60 GHz
* The bias is an ideal DC servo on the collector current, filtered so that
* it has no gain at the test frequencies.
.param ic_target=15.8m

* collector and base bias through large inductors
vcollector supply 0 {vdd}
vsense supply cfeed 0
lcollector cfeed c 1u
lbase bfeed b 1u

* servo on the collector current
bservo servo 0 v=0.85 + 1000*(ic_target - i(vsense))
rservo servo servo_f 1k
cservo servo_f 0 1
ebuffer bfeed 0 servo_f 0 1

xunit ci b e 0 pa_unit

* feeds as in pa60_core, held to layout/feeds.py by make feeds
.include $ROOT/spice/line.spice
xlb_a b_port b series_skin l=9.08p r60=1.038 rdc=0.222
xlc_a ci c series_skin l=6.68p r60=0.467 rdc=0.145
xle_a e 0 series_skin l=0.72p r60=0.188 rdc=0.123

* ports
cblock1 p1 b_port 100p
cblock2 p2 c 100p
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let ic_ma = i(vsense)*1000
print ic_ma

sp lin 110 1e9 110e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = real((1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1)))
let msg = (db(s_2_1) - db(s_1_2))/2
meas sp msg_db find msg at=60e9
meas sp k60 find k at=60e9
.endc
.end
