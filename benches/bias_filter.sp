bias_filter rejection from the buffer output to the stub's cold end at 10 MHz

* The buffer drives in from a low impedance. The unit's base draws its
* current through the stub, here 3 kohm to 0.75 V as in the buffer's bench,
* so out sits near 0.87 V and C_F is in inversion.
vin in 0 dc 0.89 ac 1
xfilter in out 0 bias_filter
rbase out base 3k
vbase base 0 0.75

.options method=gear reltol=1e-4
.control
op
let out_v = v(out)
let r_dc_ohm = (v(in) - v(out)) / (-i(vin))
print out_v r_dc_ohm

ac dec 50 100k 1g
let rejection = -db(v(out))
meas ac rejection_db find rejection at=10e6
meas ac corner_hz when rejection=3.0103 cross=1
let corner_mhz = corner_hz / 1e6
print corner_mhz
.endc
.end
