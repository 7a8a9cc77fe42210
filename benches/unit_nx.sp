pa_unit topology alone, MSG and K at 60 GHz against total Nx
* Four npn13G2 instances with the unit's ballast and bypass, all scaled
* with total Nx at the unit's current density, and the core's feeds.
* An exploration run by hand at ss_hot, so the bias is an ideal servo.
.param nx_total=16
.param nx_device={nx_total/4}
.param ic_target={15.8m*nx_total/16}

* collector and base feeds through large inductors
vcollector supply 0 {vdd}
vsense supply cfeed 0
lcollector cfeed c 1u
lbase bfeed b 1u

* DC servo on the collector current, filtered so it has no ac gain
bservo servo 0 v=0.85 + 1000*(ic_target - i(vsense))
rservo servo servo_f 1k
cservo servo_f 0 1
ebuffer bfeed 0 servo_f 0 1

* unit
xr1 b q1 0 rppd w={4u*nx_total/16} l=0.5u b=0 m=1
xc1 b q1 0 cap_rfcmim w={14u*sqrt(nx_total/16)} l={14u*sqrt(nx_total/16)} wfeed=5u
xq1 ci q1 e 0 npn13G2 Nx={nx_device}
xr2 b q2 0 rppd w={4u*nx_total/16} l=0.5u b=0 m=1
xc2 b q2 0 cap_rfcmim w={14u*sqrt(nx_total/16)} l={14u*sqrt(nx_total/16)} wfeed=5u
xq2 ci q2 e 0 npn13G2 Nx={nx_device}
xr3 b q3 0 rppd w={4u*nx_total/16} l=0.5u b=0 m=1
xc3 b q3 0 cap_rfcmim w={14u*sqrt(nx_total/16)} l={14u*sqrt(nx_total/16)} wfeed=5u
xq3 ci q3 e 0 npn13G2 Nx={nx_device}
xr4 b q4 0 rppd w={4u*nx_total/16} l=0.5u b=0 m=1
xc4 b q4 0 cap_rfcmim w={14u*sqrt(nx_total/16)} l={14u*sqrt(nx_total/16)} wfeed=5u
xq4 ci q4 e 0 npn13G2 Nx={nx_device}
xwb b 0 cparasitic C=5f
xwc ci 0 cparasitic C=8f
xwe e 0 cparasitic C=5f

* feeds as in pa60_core
lb b_port b 25p
lc ci c 25p
le e 0 6p

* ports
cblock1 p1 b_port 100p
cblock2 p2 c 100p
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
foreach nx 10 16 20 30
  alterparam nx_total = $nx
  reset
  op
  let ic_ma = i(vsense)*1000
  echo "ic_nx$nx = $&ic_ma"
  sp lin 219 1e9 110e9
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
  let msg = (db(s_2_1) - db(s_1_2))/2
  let msg60 = real(msg[118])
  let k60 = real(k[118])
  echo "msg_nx$nx = $&msg60"
  echo "k_nx$nx = $&k60"
end
.endc
.end
