* pa60 RF path: two units, lumped lines, feeds, odd-mode damping and decoupling
.include line.spice

* feed scales, moved only by the feed-window bench
.param feed_scale_b=1 feed_scale_c=1 feed_scale_e=1

.subckt pa60_core rfin rfout vdd vss vbias

* dc blocks at the ports
xdc_in rfin n_in vss dc_block
xdc_out n_out rfout vss dc_block

* input lines, 100 ohm at n_in to the unit source at the base
* Line widths are those of TopMetal2 microstrip over Metal1 at each z0 and
* set only the DC resistance.
xline_in_a n_in base_a vss line z0=20.8 len=664u w=61u
xline_in_b n_in base_b vss line z0=20.8 len=664u w=61u

* base stubs, cold ends grounded and biased by the filters
* The stubs are longer than a quarter wave, so at 60 GHz they add the shunt
* capacitance that the input match needs, and still short the base at DC.
xstub_a base_a bf_a vss line z0=105 len=1138u w=4u
xstub_b base_b bf_b vss line z0=105 len=1138u w=4u
xbf_a vbias bf_a vss bias_filter
xbf_b vbias bf_b vss bias_filter

* feeds of the drawn units
* Extraction gives no inductance and no wiring resistance for the units, so
* the feeds are the T that layout/feeds.py fits to the test cell
* (make feeds): inductance and resistance at 60 GHz, and resistance at DC.
* The window rows scale each inductance by feed_scale_b, _c and _e.
xlb_a base_a b_a series_skin l={12.62p*feed_scale_b} r60=2.372 rdc=0.860
xlb_b base_b b_b series_skin l={12.62p*feed_scale_b} r60=2.372 rdc=0.860
xle_a e_a vss series_skin l={1.10p*feed_scale_e} r60=0.152 rdc=0.118
xle_b e_b vss series_skin l={1.10p*feed_scale_e} r60=0.152 rdc=0.118
xlc_a c_a coll_a series_skin l={7.43p*feed_scale_c} r60=0.964 rdc=0.430
xlc_b c_b coll_b series_skin l={7.43p*feed_scale_c} r60=0.964 rdc=0.430

* units
xunit_a c_a b_a e_a vss pa_unit
xunit_b c_b b_b e_b vss pa_unit

* collector chokes to VDD, each with a local RF ground at its cold end
xchoke_a coll_a vdd vss line z0=34.7 len=190u w=36u
xchoke_b coll_b vdd vss line z0=34.7 len=190u w=36u
xcold_a vdd vss vss cap_rfcmim w=56.8u l=56.8u wfeed=5u
xcold_b vdd vss vss cap_rfcmim w=56.8u l=56.8u wfeed=5u
xdecap vdd vss supply_decap

* output lines, unit load at the collector to 100 ohm at n_out
xline_out_a coll_a n_out vss line z0=40.9 len=563u w=28u
xline_out_b coll_b n_out vss line z0=40.9 len=563u w=28u

* odd-mode damping, no current in the even mode
* Each resistor sits midway on a thin route between the two units, which
* are 150 um apart, so half a pitch of line stands on either side of it.
xroute_base_a base_a odd_ba vss line z0=70 len=75u w=3u
xodd_base odd_ba odd_bb vss odd_damp
xroute_base_b odd_bb base_b vss line z0=70 len=75u w=3u
xroute_coll_a coll_a odd_ca vss line z0=70 len=75u w=3u
xodd_coll odd_ca odd_cb vss odd_damp
xroute_coll_b odd_cb coll_b vss line z0=70 len=75u w=3u

.ends pa60_core
