* pa60 top: two-way 60 GHz power amplifier with trimmed replica bias
.include pa60_core.spice

.subckt pa60 rfin rfout vdd vss iref en trim4 trim3 trim2 trim1 trim0

* bias chain
xdac rep ibuf iref en trim4 trim3 trim2 trim1 trim0 vdd vss trim_dac
* The replica's drawn emitter return (1.005 ohm) matches the units' 123 mohm
* at their current ratio, and extraction gives neither, so both are lumped.
xrep rep rep_return bias_replica
rrep_return rep_return vss 1.005
xrfil rep rep_f vss replica_filter
xbuf rep_f vbias vbias ibuf en vdd vss bias_buffer

* rf path
xcore rfin rfout vdd vss vbias pa60_core

.ends pa60
