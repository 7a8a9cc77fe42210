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
xline_in_a n_in base_a vss line z0=21.7 len=773.6u w=63.9u
xline_in_b n_in base_b vss line z0=21.7 len=773.6u w=63.9u

* base stubs, cold ends grounded and biased by the filters
* The stubs are longer than a quarter wave, so at 60 GHz they add the shunt
* capacitance that the input match needs, and still short the base at DC.
xstub_a base_a bf_a vss line z0=106 len=835.7u w=4.018u
xstub_b base_b bf_b vss line z0=106 len=835.7u w=4.018u
xbf_a vbias bf_a vss bias_filter
xbf_b vbias bf_b vss bias_filter

* feeds of the drawn units
* Extraction gives no inductance and no wiring resistance for the units, so
* the feeds are the T that layout/feeds.py fits to the test cell
* (make feeds): inductance and resistance at 60 GHz, and resistance at DC.
* The window rows scale each inductance by feed_scale_b, _c and _e.
xlb_a base_a b_a series_skin l={9.08p*feed_scale_b} r60=1.038 rdc=0.222
xlb_b base_b b_b series_skin l={9.08p*feed_scale_b} r60=1.038 rdc=0.222
xle_a e_a vss series_skin l={0.72p*feed_scale_e} r60=0.188 rdc=0.123
xle_b e_b vss series_skin l={0.72p*feed_scale_e} r60=0.188 rdc=0.123
xlc_a c_a coll_a series_skin l={6.68p*feed_scale_c} r60=0.467 rdc=0.145
xlc_b c_b coll_b series_skin l={6.68p*feed_scale_c} r60=0.467 rdc=0.145

* units
xunit_a c_a b_a e_a vss pa_unit
xunit_b c_b b_b e_b vss pa_unit

* collector chokes to VDD, each with a local RF ground at its cold end
xchoke_a coll_a vdd vss line z0=34.72 len=204.3u w=34.41u
xchoke_b coll_b vdd vss line z0=34.72 len=204.3u w=34.41u
xcold_a vdd vss vss cap_rfcmim w=49.39u l=49.39u wfeed=5u
xcold_b vdd vss vss cap_rfcmim w=49.39u l=49.39u wfeed=5u
xdecap vdd vss supply_decap

* output lines, unit load at the collector to 100 ohm at n_out
xline_out_a coll_a n_out vss line z0=51.15 len=585.6u w=19.09u
xline_out_b coll_b n_out vss line z0=51.15 len=585.6u w=19.09u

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
