replica_filter between the replica node and the buffer input, rejection at 10 MHz

* The replica node is about 13 ohm (1/gm of the replica at 2 mA) with the
* DAC's 17 pF of drain capacitance on it. The buffer's input gate is left
* out, since its capacitance only adds to the rejection.
vin src 0 dc 0.9 ac 1
rsource src in 13
cdac in 0 17p

xfil in out 0 replica_filter

.control
op
ac dec 50 10k 100meg
let rejection = vdb(in) - vdb(out)
meas ac rejection_10mhz_db find rejection at=10e6
meas ac corner_hz when rejection=3.0103 rise=1
let corner_mhz = corner_hz / 1e6
print corner_mhz
.endc
.end
