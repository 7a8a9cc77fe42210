pa60 60 GHz tone at -15 dBm available, bias running
.include $ROOT/benches/pa60_pins.spice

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
