supply_decap on the supply feed: impedance seen at VDD
* Feed of 0.1 ohm and 1 nH as in the pa60 benches, and a 1 A AC test
* current into VDD, so that v(vdd) reads the impedance in ohm.

vsupply supply 0 dc {vdd}
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n
itest 0 vdd dc 0 ac 1

vsense vdd decap 0
xdecap decap 0 supply_decap

.control
ac dec 50 10meg 10g
let z = mag(v(vdd))
meas ac z_peak_ohm max z
meas ac f_peak_hz max_at z

* the decap's own capacitance and series resistance at 100 MHz
let y = i(vsense)/v(vdd)
let c_pf = imag(y)/(2*pi*frequency)*1e12
let esr = real(1/y)
meas ac decap_pf find c_pf at=100e6
meas ac esr_ohm find esr at=100e6

ac lin 3 59e9 61e9
let z60 = mag(v(vdd))
meas ac z60_ohm find z60 at=60e9
.endc
.end
