bias_replica fed by the trim DAC at full scale, headroom left to the DAC and beta-compensation drop

vsupply vdd 0 {vdd}

* DAC output, PTAT, 2.46 mA at code 31 and 27 C, with the sources' drain
* capacitance; the tanh stands for the sources leaving saturation near VDD
vlevel level 0 1
bdac vdd rep i=2.46m*v(level)*(temper+273.15)/300.15*tanh(v(vdd,rep)/0.05)
cdac rep vdd 17p

xrep rep 0 bias_replica

xrfil rep rep_f 0 replica_filter

* against the NaN of the self-heating from a cold start
* The devices' thermal nodes get no start here, because the deck's paths to
* them are rewritten for the flat extracted block and miss; the operating
* point then takes gmin steps at 85 C.
.nodeset v(rep)=0.9

.options method=gear reltol=1e-4
.control
op
let irep_ma = -1000 * i(vsupply)
let rep_v = v(rep)
let headroom_v = v(vdd) - v(rep)
let drop_mv = 1000 * (v(rep) - v(xrep.base))
print irep_ma rep_v headroom_v drop_mv

* mid-scale, code 16
alter vlevel dc = 0.806
op
let irep16_ma = -1000 * i(vsupply)
let rep16_v = v(rep)
let drop16_mv = 1000 * (v(rep) - v(xrep.base))
print irep16_ma rep16_v drop16_mv
.endc
.end
