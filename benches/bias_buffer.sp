bias_buffer loop gain as a unity-gain follower with its load in kit devices

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* bias current, 10 uA PTAT, from a source with 1 Mohm of its own
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 1meg

* replica node through the replica filter's 20 kohm and 5 pF
vrep rep 0 0.9
xrfil rep inp 0 rppd w=0.5e-6 l=39.1e-6 m=1 b=0
xcrfil inp 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1

xbuf inp inn out ibias en vdd 0 bias_buffer

* The loop is broken by a series source between the output and inn. inn is a
* gate, so the ratio of the two sides is the loop gain.
vinject inn out dc 0 ac 1

* two bias filters: R_F, C_F as NMOS gate capacitance and the stub's rfcmim
xrf_a out bf_a 0 rppd w=2e-6 l=3.6e-6 m=1 b=0
xcrf_a bf_a 0 0 cap_rfcmim w=18.2e-6 l=18.2e-6 wfeed=5e-6
xcf_a1 0 bf_a 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u
xcf_a2 0 bf_a 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u
xcf_a3 0 bf_a 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u
xcf_a4 0 bf_a 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u
xcf_a5 0 bf_a 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u
xcf_a6 0 bf_a 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u
xrf_b out bf_b 0 rppd w=2e-6 l=3.6e-6 m=1 b=0
xcrf_b bf_b 0 0 cap_rfcmim w=18.2e-6 l=18.2e-6 wfeed=5e-6
xcf_b1 0 bf_b 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u
xcf_b2 0 bf_b 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u
xcf_b3 0 bf_b 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u
xcf_b4 0 bf_b 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u
xcf_b5 0 bf_b 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u
xcf_b6 0 bf_b 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1 as=68p ad=68p ps=413.6u pd=413.6u

* Each unit's base is 3 kohm to a source at 0.75 V, so it draws about 50 uA
* of base current at the bias point.
vbase base 0 0.75
xbase_a bf_a base 0 rppd w=1e-6 l=12e-6 m=1 b=0
xbase_b bf_b base 0 rppd w=1e-6 l=12e-6 m=1 b=0

.options method=gear reltol=1e-4
.control
op
let vout_v = v(out)
print vout_v
ac dec 20 1k 1g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac dc_phase_deg find loop_phase at=1k
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover
let pm_deg = 180 + phase_at_crossover
let ugf_mhz = crossover / 1e6
print pm_deg ugf_mhz

* A negative loop gain at DC means the operating point sits on an unstable
* branch (the first stage out of saturation), whatever its magnitude.
if abs(dc_phase_deg) > 90
  echo "Error: the loop gain is negative at DC"
end
.endc
.end
