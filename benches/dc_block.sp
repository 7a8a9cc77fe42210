dc_block between 50 ohm ports: insertion loss at 60 GHz and its capacitances
* The block sits at each RF pin of pa60, a on the pin side at the input.

xdc a b 0 dc_block

vport1 a 0 dc 0 ac 1 portnum 1 z0 50
vport2 b 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 60 1e9 60e9

* loss and match at 60 GHz
let il = -db(s_2_1)
let s11 = db(s_1_1)
meas sp il_db find il at=60e9
meas sp s11_db find s11 at=60e9

* Y from S; series and plate capacitances at 1 GHz, where the feeds do not count
let z0 = 50
let det = (1 + s_1_1)*(1 + s_2_2) - s_1_2*s_2_1
let y11 = ((1 - s_1_1)*(1 + s_2_2) + s_1_2*s_2_1)/(det*z0)
let y22 = ((1 + s_1_1)*(1 - s_2_2) + s_1_2*s_2_1)/(det*z0)
let y12 = -2*s_1_2/(det*z0)
let w = 2*pi*frequency
let c_series = -imag(y12)/w*1e15
let c_a = imag(y11 + y12)/w*1e15
let c_b = imag(y22 + y12)/w*1e15
meas sp c_series_ff find c_series at=1e9
meas sp c_a_ff find c_a at=1e9
meas sp c_b_ff find c_b at=1e9
.endc
.end
