Design notes
============

Each entry is a failure met while the first cut was built, with what caused it and what was done.
Figures are schematic unless said otherwise, and come from ``signoff sim`` runs of the named bench.

DAC unit sources lose current at low headroom
---------------------------------------------
A single PMOS unit source lost 5.6 % of its current at L = 1 um, 4.0 % at L = 2 um and still 1.2 % at
L = 12 um when the headroom at ss_cold went from 0.46 V down to 0.16 V. The lv PMOS has a floor of
output conductance that channel length alone does not remove. Each unit is now a self-cascode: a
48/1 um PMOS on the VDD side in triode under a 336/1 um PMOS at the output, gates tied. The same test
then loses 0.76 % (bench ``dac``, ss_cold), at about three times the area of the plain source.

DAC path carries more supply ripple than planned
------------------------------------------------
The plan allowed -60 dB from VDD to a base through the DAC and the replica node. The source array's
drain capacitance (about 17 pF) couples VDD straight into the replica node, and the gate line does not
follow VDD exactly, so the replica node carries -21 dB at tt and -15 dB at ss_hot at 10 MHz, and the
buffer input still -37 dB behind the replica filter (bench ``dac``). It partly cancels the buffer's
own path, and the whole rejection at the bases is 44.9 dB at tt (bench ``psrr``). The replica filter
was kept at 20 kohm and 5 pF. A corner near 400 kHz (80 kohm with 5 pF) would restore the planned
share if a corner comes close to the 30 dB limit.

Buffer input pair flipped the loop sign at low headroom
-------------------------------------------------------
With a plain NMOS input pair sized for offset, the first stage left saturation at 0.157 V of output
headroom, and the operating point settled on a branch with positive feedback that still showed a
large "DC gain". The input pair and the mirror are now self-cascodes, and the loop bench fails its
run when the loop gain's phase at 1 kHz lies beyond 90 degrees, so a reversed loop can never pass as
a large gain.

A real Miller capacitor costs supply rejection
----------------------------------------------
A Miller capacitor ties the output PMOS's gate to the quiet output, so the gate no longer follows VDD
and the buffer's rejection falls. The dominant pole is set instead by 29.4 pF from the first-stage
output to VDD, and the Miller capacitor is only 0.1 pF. The buffer alone then rejects VDD by 25.1 dB
at tt and 22.4 dB at ss_cold at 10 MHz, in a run outside the benches with an ideal source in place of the DAC, short of its 23 dB share at
ss_cold. The limit is the gate-drain overlap of the output device (about 0.9 pF) against the gate
decoupling.

Whole-circuit operating point fails at ff_hot
---------------------------------------------
From ngspice's default start, the operating point of the whole circuit fails at ff_hot with a NaN in
the self-heating temperature limiter of the replica (``xpa.xrep.xq1``), and it also failed with
``reltol=1e-4`` or a supply resistance of 1 ohm. The decks set
``.nodeset v(xpa.rep)=0.9 v(xpa.rep_f)=0.9 v(xpa.vbias)=0.9``, from which it converges (a start at
0.88 V or 0.90 V works, 0.86 V does not).

Emitter feed inductance limits the gain
---------------------------------------
At tt an emitter feed inductance of 15 pH costs about 2 dB of MAG and 20 pH about 3 dB, which would
break S21. The feed is taken as 10 pH, which needs the emitter strap to drop straight to the ground
plane through vias when the unit is drawn.

P1dB sweep over its CPU budget
------------------------------
The first p1db bench started its secant iteration at every level from a diagonal Jacobian
(-1/70 ns for the filter, -1/5 ns for the temperature). The two states are strongly coupled through
the base current's temperature coefficient, so the iteration wandered and took four runs at many
levels: 575 s of CPU at tt and 359 s at ss_hot, against 300 s. The bench now takes the Jacobian by
finite differences once, at the first level, and lets the secant updates carry it, with runs of
0.5 ns and a tolerance of 0.5 mV and 0.25 K. ss_hot then took 217 s in 35 runs, and P1dB moved by
0.05 dB.

Supply-rejection bench did not parse
------------------------------------
``meas ac ... find vdb(vdd) - vdb(node)`` is not valid ngspice syntax. The difference is now formed
as a vector with ``let`` and then measured.

Power-up settles slowly
-----------------------
After VDD and IREF ramp up over 1 us, the supply current took 7.9 us to settle within 1 % at tt in
the first run of bench ``powerup`` (7.8 us now). The buffer stays off until its bias current passes
the NMOS threshold (about 2.8 us), then overshoots to 1.03 V, and after that the DAC's output creeps
with a time constant near 2 us, which is its gate line (the source array's gate capacitance)
charged from the 10 uA reference.

A missing beta-compensation resistor is invisible to the rows
-------------------------------------------------------------
With the replica's bases wired straight to the replica node, tone gain at tt fell only from 9.23 dB
to 9.02 dB (both with the earlier 1 ohm supply feed), because the ballast and the emitter resistance
degenerate the units, and the trim takes the current error out. No row catches this slip, so the
planted circuit fault is another one: the buffer's gate decoupling returned to VSS, which takes the
rejection at tt from 44.9 dB to 10.3 dB.

Buffer leaves saturation with a resistive supply
------------------------------------------------
The benches first fed VDD through 1 ohm and 1 nH. At ss_hot the macro draws about 40 mA, so its pin
sat near 1.10 V, below the specified 1.14 V, and the buffer's DC loop gain fell to 33.8 dB against
the 40 dB row (bench ``loop``), because its output PMOS left saturation. The specification's supply
range applies at the macro's pins, so every bench now feeds VDD through 0.1 ohm and 1 nH, and the
same corner gives 47.2 dB. The buffer has only about 30 mV of supply margin there, which the layout's
supply drop must respect.

Operating points of some mismatch samples fail
----------------------------------------------
Even with the start voltages above, one mismatch sample of 60 (ff_cold, sample 2, code 13) failed its
operating point with the same NaN in the replica's temperature limiter. The command benches now try
the bias-node starts 0.9, 0.88, 0.92 and 0.86 V in that order, keep the first run that passes, and
the trim bench prints how many retries it took (``op_retries``). The trim bench also voids a sample
whose operating point and settled current differ by more than 0.2 %. The odd-mode deck has no such retry. In the
sign-off run at 783e017, 8 of its 20 mismatch samples at ff_cold met the same NaN. Seven reached
their operating point through ngspice's source stepping, and one (sample 8) only through the
transient fallback, which signoff reports as a note. The kick decayed in all 20. The device temperature rises
are started at 10 K (replica) and 16 K (units) in every deck.

P1dB sweep stops short of full saturation
-----------------------------------------
To stay inside 5 minutes of CPU a corner, the sweep stops once the gain has fallen 3 dB. There the
output still rises by about 0.2 dB for each dB of drive, so ``psat_dbm`` is the largest output of the
sweep and a lower bound on the saturated power, and the sweep does not reach 3 dB past saturation.

MIM area above the kit's recommended total
------------------------------------------
C_F of 140 pF is 17 cap_cmim devices of 74 x 74 um, because one MIM device may not exceed
75 x 75 um. The two bias filters alone hold 186,000 um2, and the supply decap adds 27,000 um2,
against the 174,800 um2 that the kit's rule MIM.gR (design rules, section 6.11) recommends as the
most for a whole chip. Nothing is changed in the first cut, because the filter corner sets the supply
rejection. The layout must settle it, for example with part of C_F as MOS capacitance under the
MIM. A larger R_F with a smaller C_F is not open, because the base may see at most 500 ohm at DC.

Gain lost between the unit's MSG and S21
----------------------------------------
At ss_hot the schematic unit (Nx 16 with its ballast and feeds) has an MSG of 11.4 dB but a MAG of
only 9.78 dB, because its K at 60 GHz is 1.07. Bench ``gain_budget`` follows the signal network by
network at ss_hot on the schematic, before the retuning below: the input line costs 0.90 dB, the base
stub 0.02 dB, a dc_block 0.06 dB, the choke 0.92 dB and the output line 0.50 dB, and the unit in
place gives 9.70 dB. S21 was 7.55 dB. The ballast (32 ohm bypassed by about 9 ohm at 60 GHz) was a
suspect, but a larger bypass capacitor (20 and 26 um instead of 14 um) left S21 flat or lower, and
with the lines retuned it gains at most 0.06 dB and lowers K at ff_cold to 0.98. The losses are
those of Q = 15 networks that transform 100 ohm down to a unit of a few ohms, so S21 can exceed the
unit's MAG less about 2 dB only with a unit of higher MAG.

Extraction and the MOS decap cost S21
-------------------------------------
Two changes took S21 at ss_hot from 7.55 dB to 6.52 dB. With the bulk supply decap and C_F moved from
MIM to MOS gate capacitance, the long-channel MOS capacitors no longer ground the choke's cold end at
60 GHz, and S21 fell to 7.27 dB. The extracted unit then gives 8.96 dB in place instead of 9.70 dB:
Magic finds 33 fF from collector to emitter, 27 fF from base to ground and 0.5 fF from base to
collector, and the 10 pH emitter feed turns the first into feedback. The choke's local RF ground is
now a 44 x 44 um cap_rfcmim instead of 20 x 20 um, and the eight line parameters were retuned on
the extracted unit with the bias held, by a Nelder-Mead search over ss_hot, ss_cold and ff_cold
with K above 1.15 and S11 below -12 dB. The search moved S21 by 0.72 dB in that reduced bench
(0.58 dB of it from the larger cold-end capacitor), and the full bench gives 7.06 dB at ss_hot
(``signoff sim signoff/pa60.toml sparam``, extracted). Quarter-wave chokes with no capacitor to
resonate, tried as a lower-loss choke, brought K down to 0.58 in the search and were dropped.

The aim of 8.5 dB on the schematic at every corner, which would leave 1 dB for layout, is not
reached. The attempts, all at ss_hot:

1. Ballast bypass of 20 and 26 um instead of 14 um, lines unchanged: 7.57 and 7.47 dB (schematic).
2. Nelder-Mead over the eight line parameters on the schematic unit: 7.79 dB with K 1.081 and
   S11 -15.9 dB. Adding the ballast's bypass and resistance to the search gave 7.84 dB only with K
   below 1.
3. Quarter-wave choke and stub, for lower loss: K fell to 0.58 in the search.
4. The search of the last paragraph on the extracted unit, with the larger cold-end capacitor:
   7.06 dB extracted and 7.63 dB on the schematic (``signoff sim ... --schematic``).

The best schematic figure is 7.79 dB. The unit's MAG of 9.78 dB less the networks' loss sets the
ceiling, so more gain needs a unit of higher MAG, for example less emitter and base feed inductance
than the drawn unit's.
The section "A decibel of S21 margin" below takes that route, and the aim is now met.

Extracted DAC and buffer slow every bench
-----------------------------------------
Magic extracts each gate finger as a device, so the drawn DAC holds 2,342 PSP instances and the
buffer 813, against about 40 in their schematics, and a 0.5 ns run of the P1dB bench took about
2 minutes instead of 12 s. Each operating point also fell back to gmin stepping, because the
replica's self-heating gives NaN from a cold start and the units' thermal nodesets no longer found
their devices under Magic's names. ``layout/merge_fingers.py`` now merges parallel fingers into one
device with the summed width and junction areas and the schematic's name, keeping every wire
capacitance, and pa60 simulates those netlists. The unit's base nets are labelled in the layout, so
that signoff gives its npn13G2 their schematic names. The DAC benches sweep the code in one DC
analysis instead of 32 operating points from nothing (from 8 minutes to 1.5 minutes of CPU at
ss_cold for the drawn DAC alone).

Supply-decap RF ground and the IREF pin with EN low
---------------------------------------------------
With EN low the DAC's gate line is pulled to VDD, so the reference pin was left to the 10 uA sink of
the bench and fell below VSS. A clamp NMOS (MCL) now holds IREF at VSS when EN is low, so the off
current is leakage only (bench ``enable``, 0.03 to 10.7 uA, the most at ff_hot from the gate
leakage of the MOS decaps).

Power-up at code 31
-------------------
At code 31 and ss_cold the supply current settled in 10.8 us against the 10 us row, because the gate
line of all 77 unit sources (0.35 to 0.5 nF) is slewed by the 10 uA reference. A start-up boost in
the DAC now sinks about 50 uA from the gate line (MBST) until MDET, a copy of the reference device,
carries more than the 3 uA of its leak MLK, which happens about 50 mV of gate voltage short of
settling.
Bench ``powerup`` runs codes 16 and 31 and gates the slower: 8.54 us at ss_hot and 7.16 us at
ss_cold for code 31 (schematic).

Odd-mode growth needs a floor
-----------------------------
The odd-mode transient kicks the bases in opposite directions and compares the peak of
v(coll_a) - v(coll_b) in the last 250 ps window with the window before. Where the mode has decayed
to the solver's noise, that ratio is noise over noise and reads near one. The measurement counts a
window as decayed below 10 x reltol of the largest collector voltage, and at P1dB drive it first
removes the carrier, which mismatch leaves in the difference, by subtracting the waveform shifted by
a whole number of carrier periods. The trapezoidal step is 0.2315 ps, 72 steps a period, because
gear at 1 ps damps a 40 GHz ring by 0.18 in 2 ns and would hide a slow growth.

Replica resistor warnings
-------------------------
About a quarter of the trim runs' logs warn that the voltage of ``xrep.xrb`` against its body
exceeds vmax. The kit's rppd card sets no vmax, so r3_cmc's default of 9.9e9 V applies, and no bias
point comes near it (the replica node sits near 0.9 V). The warnings come from the Newton iterations
that follow the NaN of the replica's self-heating at a cold start, and they go with the runs that
needed gmin stepping.

Drawing the blocks
------------------
LVS refused the estimated wire loads (cap_cpara) as ideal elements, so each drawn block's schematic
lost them. TopMetal1 must enclose TopVia1 by 0.42 um (TV1.d), more than Magic's via gives, so the
scripts draw TopMetal1 larger around it. In pa_unit the collector-base coupling was 2.8 fF until the
emitter metal was stacked up to Metal5 between the collector and base wiring, which took it to
1.1 fF. The rfcmim guard rings set the unit pitch at 26 um. In the buffer, each gate Via1 had only
0.005 um of Metal2 under it against the 0.05 um end cap (M2.c1, 35 errors), fixed by starting the
gate stub's Metal2 0.1 um lower. Magic's gencell in batch leaves the generated instance placed, so
the scripts delete it and place the cell with getcell.

Extraction counts the RF MIM plates twice
-----------------------------------------
Drawn, the DC block loses 0.174 to 0.187 dB at 60 GHz between 50 ohm ports over the five corners,
against 0.064 to 0.067 dB on the schematic, and its S11 there rises from -26 dB to -15.6 dB
(``signoff run signoff/rf_passives.toml`` and ``signoff sim signoff/rf_passives.toml dc_block
--schematic``, 2026-12-22). Magic gives the kit's cap_rfcmim cell its plates' capacitance to the
guard ring as wiring, 5.9 fF from the Metal5 plate and 3.2 fF from the TopMetal1 plate for the 20 x
20 um cell extracted alone. The kit's model already holds the bottom plate's path to the substrate
(7.2 fF), and the top plate is screened by the bottom one. The kit's PCell marks its area to be left
out of parasitic extraction (noqrc layers), and Magic has no such mark. Our feeds and pads add about
4 fF more. We keep Magic's netlist, which errs towards more loss, because a netlist of our own would
have to keep at least half of Magic's capacitance. With both DC blocks and the supply decap drawn,
S21 of pa60 at ss_hot falls from 7.064 dB to 7.024 dB (``signoff sim signoff/pa60.toml sparam
--corner ss_hot``, same day, extracted). In the same way Magic counts the decap's gate area again as
poly over the substrate, about 0.35 pF from VDD to VSS beside 41 pF, which does no harm.

Drawing the bias filter and the odd-mode resistor
-------------------------------------------------
The first extraction of bias_filter found each row of C_F on a gate net of its own. Magic needs a
Via1 area of at least 0.2 um for one 0.19 um cut, and the gate straps' vias had been drawn 0.19 um
wide, so Magic wrote them without cuts ("no room for contacts"). They are now 0.2 um. Magic's rppd
already carries Via1 and Metal2 on its terminals, and our own Via1 over them put cuts 0.015 um apart
(V1.b, 48 errors in the two blocks), so both scripts start their stacks at Via2 there.

Two figures of the drawn blocks differ from their schematics' notes (``signoff run
signoff/filters.toml`` of 2026-12-22, extracted). R_F reads 545 to 551 ohm at the wcs corners and
500 ohm at tt, against the 500 ohm that the base may see at DC, and the schematic gives 551 ohm at
ss_hot as well. The odd_damp rppd of 4 x 0.5 um reads 49.8 ohm at 60 GHz at tt, with the kit's end
resistance, rather than the 41 ohm in its schematic (49.9 ohm on the schematic). Neither value was
changed.

Since pa60 simulates the drawn filter, the review cases ``r3_bias_filter_1k`` and ``r10_rf_2k``
lengthen R_F in ``layout/bias_filter.tcl`` as well as in the schematic. Both patched layouts pass DRC
and LVS. The cases themselves were not rerun.

Replica devices lost their names when drawn
-------------------------------------------
The replica's two npn13G2 share all four nets, so the LVS match cannot tell them apart, and Magic's
netlist called them X1 and X2. The decks start the replica's thermal nodes by name
(``xpa.xrep.xq1.t``), and those starts would have landed nowhere. ``layout/merge_fingers.py`` now
also gives npn devices that share their nets the schematic's names in order, and pa60 simulates
that netlist (``build/extracted/bias_replica.merged.spice``), where ``xpa.xrep.xq1.t`` is found
again. In the block's own configuration signoff rewrites ``xrep.xq1.t`` to ``xrep.xq1_t`` for the
flat extracted block, which misses the kit device's inner node, so the replica bench starts only
the replica node, and its operating point takes gmin steps at 85 C.

Filter capacitor drawn at 30 um
-------------------------------
Magic's cap_cmim generator caps w and l at 30 um unless told otherwise, and in batch it drew a
30 x 30 um device for the filter's 57.7 um with nothing more than a "problems occurred" line. The
filter script passes wmax and lmax of 60 um, as the buffer's does with 75 um for its decoupling.

Replica collector strap beside the emitter Metal2
-------------------------------------------------
The replica's Metal2 collector strap started at y = 1.0 um, 0.23 um above the emitter Metal2 (the
strap between the two devices and each device's own emitter Metal2, top at 0.77 um). Both are wider
than 0.39 um and run side by side for 9.85 um, so rule M2.e asks 0.24 um there; only M2.b's 0.21 um
was met. The kit's KLayout deck, run as signoff runs it, executed M2.e and gave no marker on that
layout, and neither does it now. A KLayout space check of the merged Metal2 at 0.24 um found the one
edge pair, 9.85 um long at y = 0.885 um. The strap and the column now start at 1.05 um, which leaves
0.28 um and still encloses the Via1 rows by 0.05 um, and the same space check finds none.

The replica row misses a shorted resistor
-----------------------------------------
The replica's row holds the headroom left to the DAC at its full-scale current to 0.16 V. In
schematic runs of bench ``bias_replica`` at ss_cold (2026-12-22) an open beta-compensation resistor
takes the headroom to 0 V and a lost device to 0.136 V, so both fail the row, but a shorted
resistor gives 0.210 V against 0.193 V as designed. The slip of the earlier entry on the missing
resistor still passes every row, and LVS is what catches it in the layout.

Planted circuit fault after the buffer was drawn
------------------------------------------------
The fault that returns the buffer's gate decoupling to VSS patched only the schematic. Once pa60
simulates the drawn buffer, such a patch no longer reaches the simulation and only LVS would notice
it. The patch now makes the same slip in the layout script as well (the plates' strap and track on
VSS), so LVS matches and the supply rejection row catches it, 8.96 dB at ss_hot against 30 dB.

Crossings
---------
``make crossings`` runs the benches ``sparam``, ``loop``, ``dac`` and ``bias`` once, with every
drawn block extracted, at four corners outside the specified set: ss at 1.26 V and -20 C, ff at
1.14 V and 85 C, ss at 1.14 V and 85 C with bcs passives, and ff at 1.26 V and -20 C with wcs
passives. In the run of 2026-12-22 at 3540195 every row holds at all four. Before the lines were
retuned, S21 with slow transistors and fast passives was 6.98 dB against 7 dB, because the kit's
MIM and rppd devices at bcs (the DC blocks, the ballast with its bypass, and the cold-end
capacitors) shift the matches, and the lumped lines do not follow the corners. The retuning of the
section below held the crossings too, and S21 there is now 8.15 dB, the lowest of the four. The
lowest K is 1.13 (ff with wcs passives), the lowest mu above 10 GHz 1.055. The lowest buffer phase
margin is 54.2 deg (ff at 1.14 V, 85 C), the lowest DC loop gain 47.3 dB, the largest follow error
0.58 mV and the smallest saturation margin of the buffer's output PMOS 107 mV (ss with bcs
passives). The DAC's DNL stays below 0.03 LSB.

With the lines retuned on the computed feeds (``make crossings`` of 2026-12-23 at f451d49, the
loop at ff with wcs passives rerun after its start was mended) every row still held at the four
crossings. After the replica's return, the DAC's buses and reference and the buffer's EN diode were
drawn, ``make crossings`` at 170780e ran in one pass. S21 is lowest with slow transistors and fast
passives (7.59 dB) and K with fast transistors and slow passives (1.025). The lowest phase margin
is 53.9 deg (ff at 1.14 V, 85 C), the lowest DC loop gain 47.4 dB, the largest follow error
0.58 mV, the smallest saturation margin of the buffer's output PMOS 104 mV and the DAC's DNL at
most 0.023 LSB.

Odd-mode records ended inside the last window
---------------------------------------------
The first whole run with the kick bench failed every odd-mode row: the measurement refused the
records, because a 2.1 ns run at a step of 0.2315 ps ends at 2.0999999866 ns, just short of the
eighth 250 ps window. The transients now run to 2.15 ns.

P1dB bench over its time-out
----------------------------
In the same run four of the five p1db corners passed their 15-minute time-out. The stability
check's six runs of 2 ns had doubled the sweep's cost. The runs are now 1 ns long, fitted from
0.3 ns (eigenvalues within 10 % of the 2 ns runs at ss_hot), and the time-out is 25 minutes. A
corner still takes 866 to 1,210 s of CPU in a whole CI run on 8 cores (run of 2026-12-22,
extracted).

A hard knee does not describe the saturated output
--------------------------------------------------
The model first scaled its saturated output as VDD less a knee voltage, with the knee taken from the
output at +8 dBm in, VDD moved by 20 mV and the slow states held. At tt the output there rose only
0.70 per volt of VDD after the gain's share was taken away, which puts the knee at -0.24 V, and the
model refused it. The collector swing at saturation does not follow the supply one for one, because
part of the compression comes from the current that the units can swing. The model now keeps the
measured log slope of the saturated output against VDD itself (S_sat, about 6 dB/V at every
corner, ``signoff sim signoff/pa60.toml model`` of 2026-12-22, extracted).

A Saleh phase law fails where AM-PM accelerates
-----------------------------------------------
The model's first AM-PM law was Saleh's, alpha P / (1 + beta P), fitted through the phase changes at
+2 and +8 dBm. It fits tt (beta about 0.1 per mW), but at ss_hot and ff_hot, and with the output
line of one unit entered at 4.3 ohm, the phase turns faster between +2 and +8 dBm than below, so
beta comes out negative and the law has a pole (near +10 dBm in for the faulty line). The law is now a power series in input power, k_1 P + k_2 P^2, which
takes either shape. Past the fitted levels it turns sharply (at ff_cold and ss_hot), so the model's
records stop at +8 dBm in.

The gain hardly follows the base bias
-------------------------------------
At tt, 60 GHz, the log of the magnitude of S21 moves by only 1.25 per volt of base bias (0.04 dB for 4 mV, bias filter held),
against about 38 per volt that gm alone would give, because the units run near the current of their
peak fT, where the gain depends little on the current. Under drive the output moves 1.08 per volt.
So the supply ripple that reaches the bases (-41 to -48 dB at 10 MHz) puts AM sidebands at about
-66 to -72 dBc for 10 mV of ripple, and at P1dB drive the sidebands (about -55 dBc) come from the
collectors, through the saturated output's dependence on VDD. For that reason a bias-path slip
such as a filter returned to the wrong rail barely moves the model's AM figure, and the model's
planted fault is a slip in the output network, which the model's P1dB row catches instead.

The P1dB sweep reads its gain 0.13 dB below S21
-----------------------------------------------
The small-signal gain of the P1dB sweep (0.5 ns transients, 80 samples a cycle, gear of order 2)
lies 0.12 to 0.14 dB below S21 and below the tone bench at every corner. The model takes its
small-signal gain from the same kind of transient at -20 dBm, so its P1dB is compared with the
sweep's like for like, and it prints the difference to S21 (``gain_minus_s21_db``).

Model bench's last level did not settle
---------------------------------------
The model bench first guessed the slow states of its +8 dBm level by a straight line in dBm from
the two levels before it. Under the planted output-line fault at ff_cold the secant iteration then
used its six runs without settling and the bench stopped, and at ss_cold the unfaulted design also
needed all six. The filter's drop follows the base current, which grows about as the drive power,
so the line in dBm landed about 30 mV short. The guess is now a parabola in input power through
the three solved levels (8 mV from the solution at tt instead of 30 mV), and the bench allows eight
runs a level. The faulted bench then settled at every corner (``signoff sim`` of 2026-12-22,
extracted), and the designed one took at most six runs in the sign-off run.

A decibel of S21 margin
-----------------------
With every block drawn, S21 was 7.06 dB at ss_hot against the 7 dB row and 6.98 dB at the crossing
of slow transistors with fast passives. Each lever below was weighed at ss_hot, extracted, on copies
of the decks of ``signoff sim signoff/pa60.toml sparam`` (2026-12-22) in which only the named part
was changed. "Retuned" means a Nelder-Mead search over the eight line parameters and the cold-end
capacitor at the five corners and the four crossings of ``make crossings``, which maximised the
smallest S21 margin (8 dB at the corners, 7.5 dB at the crossings) under K, S11 and mu floors. The
search script was a scratch tool and is not kept in the project.

1. Lines retuned alone, with K above 1.1 and S11 below -12 dB: 7.09 dB. The lines were already at
   their optimum for this unit, and the output match already sits where the search for gain put it.
2. Ballast bypass of 20 x 20 um instead of 14 x 14 um (less base stabilisation), lines as they
   were: 7.11 dB, with K at ff_cold down from 1.30 to 1.03 and mu above 10 GHz at 1.04. Not taken.
3. Ballast rppd twice as wide (16 ohm): 7.03 dB. Not taken.
4. Collector-emitter wiring capacitance of the drawn unit (33 fF, mostly the emitter wall beside
   the collector stacks) set to zero, as a bound on what a redrawn unit could win: 7.28 dB.
5. Unit of Nx 12 (four npn13G2 of Nx 3) at the same current, with the replica scaled to keep the
   mirror ratio: 7.50 dB before any retuning, with S11 at -14 dB. Not taken, because the replica
   cannot be scaled by 3/4 in whole devices, so the DAC's full scale would have to rise by a third,
   and the gain alone stays short of 8 dB.
6. Emitter feed inductance. The 10 pH of the first cut was a budget set before the unit was drawn.
   The drawn emitter path is a strap stacked from Metal2 to Metal5 (1.56 um wide, about 3.6 um
   high) that runs about 6 um from the emitters to a Via1 field into the Metal1 plane on each side
   of every device. Grover's formula for a rectangular bar, L = 0.2 l [ln(2l/(w+t)) + 0.5 +
   (w+t)/(3l)] pH with l, w and t in um, gives 2.0 pH a side, 1.0 pH a device and about 0.25 pH for
   the four devices in parallel. The return of the base and collector currents through the Metal1
   plane is not computed, because no field solver is on this machine, so the feed is now taken as
   6 pH, which leaves more than 5 pH for that return. Before retuning, 7 pH gave 7.77 dB at ss_hot
   with K at ff_cold falling to 0.99.
7. 6 pH with the lines retuned and K held above 1.1: 8.27 dB at ss_hot, but S11 at ff_cold rose
   from -18.7 dB to -15.1 dB and K at ff_cold fell to 1.17.
8. 6 pH with K held above 1.30 at every corner, the earlier worst figure: no solution, 7.71 dB at
   best with K still at 1.22.
9. 6 pH with K above 1.20 at the corners (1.12 at the crossings) and S11 below -18.8 dB: 8.13 dB,
   and 8.04 dB once the DC blocks and the supply decap were drawn, since their extraction adds plate
   capacitance.
10. The same with the drawn blocks in the decks and K above 1.18: 8.26 dB at ss_hot and 8.15 dB at
    the worst crossing. This is the design now.

In the design now the input lines are 20.8 ohm and 664 um, the stubs 105 ohm and 1,138 um, the
chokes 34.7 ohm and 190 um with a 56.8 um cold-end rfcmim, and the output lines 40.9 ohm and 563 um.
The gain rises at every corner, so K at ff_cold falls from 1.30 to 1.18, and mu above 10 GHz from
1.066 to 1.055 (``signoff sim signoff/pa60.toml sparam``, five corners, 2026-12-22, extracted). S11
is at most -19.0 dB, against -18.7 dB before. The lowest mu of each corner still falls at 1 GHz,
where the DC blocks make both ports reflective (S11 of about -0.02 dB), and the bench prints its
frequency.

The gain now rests on the emitter estimate. With the same lines, 8 pH gives 7.56 dB at ss_hot and
10 pH 6.90 dB, below the row. The feed inductances need a field solver, or a drawn test structure,
before the macro is taped out, and ``signoff/pending`` lists that.

On the schematic, without the drawn unit's wiring capacitance, S21 is 8.67 dB at ss_hot, so the
8.5 dB aimed for there is met at every corner (``signoff sim ... sparam --schematic``). The schematic
unit is less damped than the drawn one, and at ff_cold its K falls to 0.98 and mu to 0.95 at
57.5 GHz. Only the drawn unit is signed off, and it holds K above 1.18.

Fault patch left behind by the retuning
---------------------------------------
The first sign-off run after the retuning (2026-12-22 at 783e017) met every row but failed its
faults, because ``tests/faults/output_line_z0_slip.patch`` still named the old output line (43 ohm,
595 um) and no longer applied. The patch now makes the same slip on the retuned line, 4.09 ohm
instead of 40.9 ohm, and ``signoff run signoff/pa60.toml --only faults`` at 3540195 caught it with
the model's P1dB at -2.95 to +1.59 dBm. A patch on ``spice/pa60_core.spice`` has to be regenerated
whenever the lines are retuned.


The unit's ground join
----------------------
In the macro the Metal1 ground sheet under the lines abuts each unit's emitter plane along its whole
top edge, under the output line, and along both side edges. The plane is drawn with those edges
straight and unbroken, and the LEF gives them as pin e: the 4.8 um band along the top (100 um long)
and the outer 6.1 um columns, which make 15.4 um of each side edge. The substrate ties (pin vss) meet
the same sheet lower on the side edges, where the outer guard rings are now brought out to the unit's
outline. Left 0.47 um inside it, they failed M1.f (0.6 um beside Metal1 over 10 um wide) against the
abutting sheet. The unit's LEF ends with comment lines that state this join, because the feed
inductances are worked out with it. The MSG row of ``signoff/pa_unit.toml`` moved from 12.24 to
12.28 dB at ss_hot with the redrawn unit (12.24 to 14.23 dB before and 12.28 to 14.27 dB after, over
the five corners).

``layout/feed_cell.tcl`` draws the join around the unit for the partial-element calculation of the
feeds. The ends of the input line (62 um) and the output line (19.1 um) are TopMetal2 strips that land
on the unit's TopMetal1 pads (pins b and c) through 90 and 52 TopVia2 cuts, and run out to a
reference plane 20 um beyond the unit. A Metal1 sheet fills the cell outside the unit, 40 um wide at
the sides, and ends on the same two lines. Ports in and out are labelled at the middle of each
strip's outer edge. The cell is 180 x 88.3 um. ``make layout`` runs the kit's deck on it without
density rules and fails on any marker.

Slt.c asks for slits in metal wider than 30 um, and the kit's deck checks it. The ends stay 20 um
long because of it: with 40 um the deck reported Slt.c in Metal1 and in TopMetal2, where the input
strip grew to 61 x 47 um in the first cut. The 40 um sides do need slits, so a row of 2.8 x 5.6 um slits runs down the
middle of each side, four to a side at a pitch of 27.2 um. They are drawn as openings in Metal1 rather
than on the slit layer, so that ``layout/feeds.py`` sees them. Short slits with long bridges between
them cost the least. The return current crosses the row on its way from the unit's side edges to the
outer half of the sheet, and a row of long slits with 2 um bridges gave 1.13 ohm of base resistance
at 60 GHz, against 1.04 ohm with these.

Feed resistance of the unit
---------------------------
The first test cell gave a base feed of 12.62 pH with 2.37 ohm at 60 GHz, a collector feed of
7.43 pH with 0.96 ohm and an emitter feed of 1.10 pH with 0.15 ohm. The resistances cost the
amplifier about 2 dB of S21 at ss_hot. The loss sat where the current crowded. Each strip dropped onto
a 5 um TopMetal1 feed through six TopVia2 cuts, each base leg reached its bypass plate through 12 cuts
a layer, and the base loop's return ran up a 20 um sheet at the unit's sides. The unit and its test
cell were redrawn in four steps, each measured with ``python3 layout/feeds.py
build/layout/feed_cell.gds``:

1. TopMetal1 landing pads under the strips, 60 x 7 um for the base and 27 x 8.3 um for the
   collector, 1 um narrower than the strips. Pin c is the collector pad, and Magic gives pin b as
   the whole manifold, whose middle 60 um is the base pad.
2. Base legs 3.7 um wide, from 0.3 um above the guard ring up to the emitter strap, with 64 cuts in
   each of Via1 to Via4 where there were 12. The manifold is 7 um tall across the row, and each
   bypass top plate meets it at the plate's full width.
3. Collector stacks 12 um wide and five rows tall, with 125 cuts in each of Via1 to Via4 and 42 in
   TopVia1, where there were 60 and 16.
4. The test cell's sheet 40 um wide at the sides, with slits.

Resistances are in mohm (at 60 GHz, then at DC) and inductances in pH.

===================  ==========  =========  =========  =====  ====  ====
Drawing              rb          rc         re         lb     lc    le
===================  ==========  =========  =========  =====  ====  ====
as first drawn       2372 / 860  964 / 430  152 / 118  12.62  7.43  1.10
1. landing pads      1674 / 653  585 / 248  166 / 118  10.89  5.75  0.92
2. base legs         1267 / 293  588 / 247  157 / 118  9.96   5.80  0.85
3. collector stacks  1258 / 292  456 / 147  160 / 118  9.89   5.61  0.80
4. wider sheet       1045 / 223  437 / 142  177 / 122  9.03   5.66  0.71
===================  ==========  =========  =========  =====  ====  ====

The figures use the script's default 2 um cells. With 1 um cells the last drawing gives 1125 mohm
for rb, 385 mohm for rc and 9.26 pH for lb, so the resistances carry about 10 % of mesh error.

In step 2 the legs alone took rb to 1324 mohm, and the manifold and plate feeds the rest. Drawing the
manifold on up to the bypass plates, over the guard rings, gained only 5 mohm more and was left out.
At 60 GHz the base loop now loses most in the sheet at the unit's sides (0.31 ohm), in the unit's
emitter plane (0.21 ohm) and in Via1, mostly the kit cell's own emitter cuts (0.15 ohm). Sides
60 um wide, without slits, gave about 0.95 ohm, so the macro gains from a wider sheet where it has
room. The collector loop loses most in the emitter Via1 of the inner devices, in the output strip
itself and in its TopVia2 cuts, of which the row nearest the line takes most of the current.

The wider metal adds capacitance in Magic's extraction, from 184 to 231 fF in all. Between c and e
it grows from 33 to 53 fF, nearly all from the collector stacks, which face the emitter wall along
their whole width. Stacks 9.6 um wide would give 467 mohm of rc with 43 fF. From the devices' bases
(bq1 to bq4) it grows by 11 fF to e and by 10 fF to vss, from the legs, and legs stopping 1 um short
of the emitter plane instead of 0.3 um would save 5 fF at 27 mohm of rb. The MSG row of
``signoff/pa_unit.toml`` rose from 12.28 to 12.65 dB at ss_hot (12.65 to 14.56 dB over the five
corners).

DC paths of the unit
--------------------
At the full trim code under drive a unit draws about 30 mA, which is 7.5 mA in each device. The base
current is about 31 uA a unit at the 15.7 mA of the unit bench at ss_cold (a beta of about 515), so
we allow 0.1 mA a unit, 25 uA a device, for the base paths. The table holds each path against the
kit's limits for DC (SG13G2 Process Specification, section 2.15). Currents are those of one device
unless the row names the unit, and the cut counts are taken from the written GDS, since Magic
generates the cut arrays from the via areas.

=====================================================  ========  =================  ========  =====
Path                                                   Current   Width or cuts      Limit     Ratio
=====================================================  ========  =================  ========  =====
collector Metal1, contacts up to the Via1 rows         6.0 mA    12.2 um            12.2 mA   0.49
collector Via1, Via2, Via3 and Via4                    7.5 mA    125 cuts each      50 mA     0.15
collector TopVia1                                      7.5 mA    42 cuts            58.8 mA   0.13
collector strap in TopMetal1, beside the pad           15 mA     4.42 um            66 mA     0.23
collector pad in TopMetal1 (unit)                      30 mA     27 um              405 mA    0.07
TopVia2 of the output line onto the pad (unit)         30 mA     52 cuts            520 mA    0.06
emitter Via1 in the npn13G2 cell                       7.5 mA    32 cuts            12.8 mA   0.59
emitter strap in Metal2, between the emitters          1.88 mA   1.56 um            3.1 mA    0.60
emitter strap in Metal2, past the outer emitters       3.75 mA   3.52 um            7.0 mA    0.53
Via1 field into the Metal1 plane, each side            3.75 mA   78 cuts            31 mA     0.12
Metal1 plane, column between two devices               7.5 mA    12.2 um            12.2 mA   0.61
Metal1 plane, outer column                             3.75 mA   6.1 um             6.1 mA    0.61
pin e edges into the ground sheet (unit)               30 mA     130.8 um           131 mA    0.23
TopVia2 of the input line onto the pad (unit)          0.1 mA    90 cuts            900 mA    <0.01
base manifold and pad in TopMetal1 (unit)              0.1 mA    7 um               105 mA    <0.01
base TopVia1, and Via2 to Via4, of a ballast stack     25 uA     8 and 32 cuts      11 mA     <0.01
base Via1 and contacts at each ballast end             25 uA     9 and 11 cuts      3.3 mA    <0.01
=====================================================  ========  =================  ========  =====

The first of the five Via1 rows over the collector lies just above the device's collector contacts,
so the Metal1 carries at most the share of the four rows above it, taken as four fifths. The stack's
Metal1 is 12.2 um wide. Over the 7.4 um above the contacts alone the ratio would be 0.81, and 1.01
if all 7.5 mA ran along it. The Metal2 strap was 1.56 um wide all the way to the Via1 fields, which
put 2.4 mA/um past the outer emitters, so it is now widened there down towards the base legs. Via2
to Via4 stack the strap up to Metal5 with 81 cuts in each layer along a device, but at Magic's 9 ohm
a cut a one-dimensional network of the four layers leaves more than three quarters of the current in
Metal2, so the table gives Metal2 alone. The columns of the Metal1 plane carry the current from the
Via1 fields up into the band along the top edge. The legs from the base Metal1 to the bypass bottom
plates carry no DC. The contacts and the Metal1 inside the kit's npn13G2 cell are the kit's own and
are not listed.

Feeds computed, and the lines retuned on them
---------------------------------------------
``layout/feeds.py`` meshes every metal of the test cell in both directions, takes the partial self
and mutual inductances of the bars from the closed forms for rectangular bars (Ruehli's partial
element method, Hoer and Love's formula for parallel bars), and solves the 2 x 2 impedance between
the two reference planes. Each device is the Metal1 inside its TRANS region, joined into one node,
so base, collector and emitter are shorted at the device and the network is the feed metal alone.
We join Metal1 only, because the device's terminals are its contacts: the emitter strap, the
collector stack and the straps above them are feed metal, and joining every layer inside TRANS had
shorted the collector strap to the emitter wall over each device (0.44 pH of emitter feed instead
of about 1 pH in the first trial). The T that fits the matrix gives the three feeds, and a second
solve at 10 MHz gives their DC resistance. The kit's stack (heights, thicknesses, sheet and via
resistances) is read from its ITF file at run time.

Extraction gives the unit's wiring no resistance, so the feeds' resistance is the only wiring loss
the unit has in simulation, and it matters: the unit's input resistance at 60 GHz is a few ohms. In
``pa60_core`` each feed is therefore a ``series_skin`` element of ``spice/line.spice`` (the line
sections' own series branch), with the inductance and resistance at 60 GHz and the resistance at
DC, the resistance rising as the square root of frequency between them. The script gives 1.18 ohm
of base resistance at 10 GHz and 3.15 ohm at 110 GHz for the first cell, close to that law. A
constant 60 GHz resistance would have overstated the loss near 35 GHz, where K dips, and so
flattered K.

The window rows (``s21_feeds``, ``s11_feeds``, ``k_feeds``, ``mu_feeds``) scale the inductances
alone, through the global parameters ``feed_scale_b``, ``_c`` and ``_e`` of ``pa60_core``, which
bench ``sparam_window`` moves with ``alterparam``. We tried scaling the resistances with them: at
0.7 times it took K at ff_cold (code 0) from 1.38 to 1.20 and at 1.3 times S21 at ss_hot from 6.24
to 5.56 dB, on the first cell's feeds with the old lines. The resistances carry their own
uncertainty (about 10 % from the mesh, see above), which the rows do not cover.

Every retune below is ``make tune`` (``pa60/tune.py``): a Nelder-Mead search over the nine line
parameters (with ``--unit`` also the ballast bypass) that maximises the smallest margin over the
five corners, the four crossings, and all eight feed combinations at ss_hot and at ff_cold with
code 0. The aims in the search are S21 of 8 dB at the corners (7.5 dB at the crossings, 7 dB in the
window), S11 of -12 dB (-7.5 dB in the window), K of 1.1 (1.02 in the window) and mu above 10 GHz of
1.03. Each try is 25 runs of the sparam deck. Figures are S21 at ss_hot and K at ff_cold, extracted.

1. The landed lines (tuned for 25, 25 and 6 pH without resistance) on the first cell's feeds:
   5.70 dB and K 1.38. Case ``r20_lines_for_estimated_feeds`` keeps this.
2. Lines and bypass retuned on those feeds (120 tries, 3,075 runs): 6.98 dB, below the 7 dB row,
   with the bypass at 15.5 um. The search then still scaled the resistances in the window, where
   S21 fell to 6.22 dB and K to 0.99. Bench ``gain_budget`` at ss_hot put 4.1 dB of loss between
   the input line and the unit's base, most of it in the base feed's 2.37 ohm. With the same lines,
   halving the base resistance gave 7.97 dB at ss_hot, but K at ff_cold fell to 0.92, because that
   resistance was also what held K. K dips at 35 to 40 GHz and again at 50 to 55 GHz there, too
   close to the band for a damper below it.
3. Feed resistance lowered by drawing (section above): 9.03 pH with 1.045 ohm, 5.66 pH with 0.437 ohm
   and 0.71 pH with 0.177 ohm. Lines and bypass retuned (120 tries, 3,050 runs): 7.74 dB, K 1.104,
   and the bypass down to 13.04 um, because less base resistance asked for more ballast damping.
4. Bypass drawn at 13 x 13 um (pitch 25 um, unit 100 um wide) and the test cell's strips at the
   tuned widths, which gave 9.08 pH with 1.038 ohm, 6.94 pH with 0.491 ohm and 0.72 pH with
   0.188 ohm. Lines retuned alone (60 tries, 1,550 runs): 7.75 dB and K 1.102. The output line came
   out at 51.15 ohm, 19.1 um wide, and with the strip at that width the collector feed is 6.68 pH
   with 0.467 ohm, which ``pa60_core`` carries. The lines were not retuned for that last 4 %.

The search stops at the trade between S21 at ss_hot and K at ff_cold: with the lines of attempt 4
its two smallest margins are S21 at ss_hot and K at ff_cold with wcs passives (1.025), equal within
0.01. The 8 dB aim (row ``s21_margin``) is not met, and ``signoff/pending`` keeps it with these
attempts. The 7 dB row holds with 0.75 dB to spare at the computed feeds.

The search holds only the small-signal figures and runs no power sweep. With the retuned lines
output P1dB fell to +8.97 dBm at ss_cold and +9.51 dBm at ss_hot (clean-clone CI run of 2026-12-23
at 30395e8), against the +9.5 dBm aimed at in row ``p1db_margin`` (the limit is +4 dBm). The next
section follows it up.

P1dB margin
-----------
At ss_cold the P1dB sweep compresses early and softly. Against the gain at -20 dBm in, it has lost
0.23 dB at -4 dBm in, 0.67 dB at 0 dBm and 1.10 dB at +2 dBm. This is also the low-supply corner
(1.14 V), and at +2 dBm in the collector swings from 0.51 to 1.77 V around 1.13 V on the core's
supply node (CI run at 30395e8). Before the feeds were computed, the 6 pH emitter estimate gave 2.3 ohm of
series feedback at 60 GHz. The computed 0.72 pH gives 0.27 ohm. We made three attempts at the
+9.5 dBm aim. Each P1dB below is a ``signoff sim`` run of bench ``p1db`` (extracted), and each S21
and K a run of the sparam decks in the search.

1. The collector's load. The unit's parallel load at 60 GHz had fallen from 46.4 ohm on the old
   lines and estimated feeds to 33.9 ohm, so ``make tune`` (``TUNE_FLAGS=--load-aim 38.5``, 80 tries) also held that
   load (``pa60.tune.collector_load``, the lumped line model, within 0.1 % of an ngspice AC run).
   The search reached 37.3 ohm with S21 of 7.79 dB at ss_hot and K of 1.103 at ff_cold, but K in the
   window fell to 0.998 at ff_cold, code 0. P1dB then fell to +8.73 dBm at ss_cold (tt +10.07 dBm).
   The output at each drive level moved by less than 0.1 dB, and the small-signal gain rose by
   0.06 dB. The compression does not come from the load line.
2. Emitter degeneration, with the lines as landed. Only the emitter feed was changed, to 2.5 pH and
   to 4 pH. At 2.5 pH P1dB rose to +9.51 dBm at ss_cold, with S21 at ss_hot down to 7.15 dB
   and K at ff_cold up to 1.40. At 4 pH it was +9.85 dBm, with S21 at 6.66 dB, below the
   specification's 7 dB. The series feedback linearises the base-emitter junction. It is the lever
   for P1dB, but it takes gain at the same rate.
3. Emitter degeneration at 2.5 pH, with the lines retuned to turn the spare K back into gain
   (``make tune``, 80 tries, 2,075 runs). The search could not recover the gain. S21 at ss_hot
   reached 7.27 dB and K at ff_cold 1.338, and in the feed window S21 fell to 6.75 dB, below the
   7 dB row. P1dB was +9.52 dBm at ss_cold and +9.80 dBm at ss_hot, so the aim was met at the
   cost of a limit.

The emitter feed that raises P1dB at ss_cold by the missing 0.54 dB costs about 0.6 dB of S21
at ss_hot. With S21 at 7.76 dB, and 7.43 dB in the feed window, that pushes the window below its
7 dB row. So the landed lines, with 0.72 pH in the emitter, stay. A drawn emitter inductance would need
the unit's gain to rise first, and the feeds' resistance (see above) is where that gain goes.

Every sweep above started its supply network from the undriven state, which took 0.65 dB of P1dB
at tt and 0.82 dB at ss_cold (next section). With the supply state solved, the landed design gives
+9.79 dBm at ss_cold and +9.83 dBm at ss_hot, so the aim is met without a change to the circuit,
and ``p1db_margin`` left ``signoff/pending``. The attempts compare designs on the same bench, so
their differences stand.

P1dB sweep on a sagging supply
------------------------------
Each level of the P1dB sweep is a 0.5 ns run from the slow states that the secant iteration
proposes, and the runs started the supply network (the bench's 0.1 ohm and 1 nH against the
decap) from its undriven operating point. The drive raises the supply current at once, the 1 nH
holds its old current, and the decap sags through the whole run: near P1dB at tt the VDD pin read
1.167 V where the driven supply settles to 1.196 V. The sweep therefore found the steady state of a
sagging supply, and in a 100 ns run from the state it accepted the filter node and the die
temperature still drifted.

The supply network now has a state of its own, solved with the other two. A sink at the VDD pin
draws the extra current of the driven state in the run's operating point, so the 1 nH starts at
the driven current and the pin at its driven DC level, and it hands that current to the units over
the first cycle. The third state is that extra current, its residual the slope of the VDD pin, and
its tolerance 0.1 mA (about 0.6 mV on the pin within a run). The stability check keeps the supply
at its solved state and differences the filter and the temperature only, because the supply
network rings within a few nanoseconds. Bench ``p1db`` at 6e67286 plus this change (``signoff sim``,
extracted), against the clean-clone CI run at 30395e8:

=========  ==============  ==============  ============  ==============  ===========
corner     P1dB before     P1dB now        VDD pin now   slowest tau     CPU
=========  ==============  ==============  ============  ==============  ===========
tt         +10.34 dBm      +10.99 dBm      1.193 V       53.9 ns         369 s
ss_cold    +8.97 dBm       +9.79 dBm       1.134 V       58.8 ns         342 s
ss_hot     +9.51 dBm       +9.83 dBm       1.134 V       46.2 ns         261 s
=========  ==============  ==============  ============  ==============  ===========

At tt the DC power at P1dB from the device currents (52.4 mW) now lies within 1.5 % of the
supply's own reading in the same run (53.2 mW). ``make p1db-free`` leaves the level nearest P1dB
free for 100 ns at tt from the state the sweep accepted, and fails if the filter or the
temperature moves past the sweep's tolerance (0.5 mV, 0.25 K). Its run of 2026-12-23 at 002c989
(extracted, 29 min of wall time) fails that test. Over the 100 ns the filter node rose 0.96 mV and
the die temperature 0.09 K, the carrier 0.026 dB and the VDD pin 2.1 mV, and the DC power of the
sweep lies 0.8 % below the supply's reading at the end. A review run from the old start had seen
7 mV, 1.3 K and 0.16 dB. With the slowest time constant at 54 ns, the 0.96 mV means that the
accepted state sits about 1.1 mV from its equilibrium, although the secant's last step was
0.09 mV. The 0.5 ns runs still see the buffer output settling (2.5 mV/ns at the accepted state)
and the supply ringing, which bias the filter's drift within the run. The carrier change is
inside 0.1 dB of P1dB, but the state is not inside the tolerance, so ``signoff/pending`` keeps the
item open.

Long driven runs and the tuner's start
--------------------------------------
The first ``make p1db-free`` never ended. Each driven run had the fixed 600 s time-out of a short
run, so the 100 ns run was killed and retried from every start in turn, and ngspice kept every
node of the macro in memory (1.1 GB after six minutes). Driven runs now save only their probes and
get 600 s plus 45 s a nanosecond. ``make tune`` had stopped at its first step, because the margin
rows miss before a retune and ``signoff sim`` then exits non-zero. The target now ignores that exit
status, and the tuner refuses a folder without decks and counts a deck without figures as a deep
miss.

Mismatch samples at ff with wcs passives
----------------------------------------
Two of 20 mismatch samples of bench ``sparam`` at the crossing ff_cold_wcs_passives (seeds 3 and 8)
failed their operating point from the decks' start: gmin and source stepping failed, and the
transient fallback stopped at a too small step. Any start voltage of the bias nodes other than
0.9 V solved them, so the start itself was the trap. The units' bases (``xpa.xcore.b_a`` and
``b_b``) now start at 0.9 V with the bias nodes, in ``benches/pa60_pins.spice``, in
``pa60/bench.py`` and in ``benches/iq_code.sp``, and all 20 samples solve there (``signoff sim
tests/crossings/pa60_crossings.toml sparam --corner ff_cold_wcs_passives --samples 20``). With the
retuned lines the loop deck, which has a start list of its own, met the same failure at that
crossing in ``make crossings``, and its start (and that of ``psrr_paths.sp``) now holds the bases
too, after which it solves there with a phase margin of 59.1 deg.
A retry inside a deck does not serve, because the failed first attempt leaves error lines in the
log, which void the run.

ngspice 45 and the feed window
------------------------------
Bench ``sparam_window`` sets the trim pins with ``alter @vtrim4[dc]`` lines written out one by
one: a control variable inside an ``@`` reference (``@l.xpa.xcore.lb_$unit[inductance]``) crashes
ngspice 45 with a segmentation fault. The trim pins are set after the ``reset`` that
``alterparam`` needs, since a reset undoes an ``alter``.

Feed names left behind in the P1dB code
---------------------------------------
The first clean-clone run after the feeds became ``series_skin`` elements stopped every P1dB and
model bench with a KeyError. ``pa60/drive.py`` still read the collector and base currents through
the old inductor names in two f-strings (``i(l.xpa.xcore.lc_{unit})``), which a search for the
literal names had missed. They now read ``i(l.xpa.xcore.xlc_{unit}.lmain)`` and the base
likewise. The unit's own bench (``benches/pa_unit.sp``) carries a copy of the feeds, and ``make
feeds`` now checks that copy as well as ``pa60_core``.

Rapp fit overflow on the output-line fault
------------------------------------------
In the same run the planted fault ``output_line_z0_slip`` was not caught. With the slipped line
the model's Rapp fit tried smoothness values up to 20, and deep in saturation the share of the
output that saturation takes rounded to 1, so the log of its complement failed (math domain
error) and the row gave no value at four corners. ``compression_db`` now takes the same law,
10/p log10(1 + u^(2p)), in log space, and the fault is caught again (clean-clone run at 30395e8).

DC paths of the replica
-----------------------
The replica carries the DAC's whole output, 1.98 mA at code 16 and 2.94 mA at code 31 and 85 C
(``signoff sim signoff/replica.toml bias_replica --corner ff_hot``, extracted, 2026-12-23, where
the bench's full-scale source stands for code 31). An operating point of the ``bias`` bench's
ff_hot deck with the real DAC set to code 31 gives 2.936 mA. RF drive does not reach the replica node. As first drawn, both
collectors met in one Via1 cut beside the column, and the kit cell's 0.24 um collector bar was
extended in Metal1 to reach it, so the whole current ran along 0.24 um of Metal1 (ratio 8.2) and
through one cut (7.3). The 0.4 um Metal2 column (3.7) and the 1 um emitter stub (1.47) were over
their limits as well.

The collector bars are now covered by a Metal1 strap 2.6 um tall with a Via1 array of 20 cuts
over each device, and a Metal2 strap 2.6 um tall takes both collectors to the column. Pin rep
covers the column's foot, so the DAC's current enters the strap there and the column above it
carries only the base current. The emitter strap runs into a 3 um Metal2 leg, which drops into a
Metal1 pad through a field of 78 Via1 cuts (see the next section for why the return is drawn this
way). The currents below are those of code 31 at ff_hot from the replica bench. Each device takes
half, and the base current is about 4 uA (14.9 mV across RB).

===================================================  ========  ==============  ========  =====
Path                                                 Current   Width or cuts   Limit     Ratio
===================================================  ========  ==============  ========  =====
collector Metal1, contacts up to the Via1 rows       1.47 mA   1.85 um         1.85 mA   0.79
collector Via1 over each device                      1.47 mA   20 cuts         8 mA      0.18
collector strap in Metal2, between the devices       1.47 mA   2.6 um          5.2 mA    0.28
collector strap in Metal2, into pin rep              2.94 mA   2.6 um          5.2 mA    0.57
emitter Via1 in the npn13G2 cell                     1.47 mA   8 cuts          3.2 mA    0.46
emitter strap in Metal2, each device to the leg      1.47 mA   1.555 um        3.1 mA    0.47
emitter leg in Metal2                                2.94 mA   3 um            6 mA      0.49
Via1 field into the Metal1 pad                       2.94 mA   78 cuts         31 mA     0.09
Metal1 pad, from the field into pin vss              2.94 mA   5 um            5 mA      0.59
base strap, column and RB leads                      4 uA      0.24 um         0.36 mA   0.01
===================================================  ========  ==============  ========  =====

The collector Metal1 row takes the whole device current across the 1.85 um length of the kit
cell's collector bar, although the lowest row of cuts sits over the contacts and takes its share
straight up. The bar itself no longer carries current along its length. The substrate tap under
pin vss carries no DC.

DC paths of the replica filter
------------------------------
The replica filter has no DC path of its own. What enters its input is the leakage of the buffer's
input gate and of the MIM, 0.76 nA at code 31 and ff_hot (14 uV across the 20 kohm rppd), from an
operating point of the ``bias`` bench's ff_hot deck run with the code set to 31 (2026-12-23,
extracted). The table lists the paths at that figure. Charging the 5 pF at power-up is a transient
and is not counted.

=============================================  ========  ==============  ========  =======
Path                                           Current   Width or cuts   Limit     Ratio
=============================================  ========  ==============  ========  =======
input pad and lead in Metal2                   0.76 nA   0.36 um         0.72 mA   <1e-5
Via2, Via3, Via4 and TopVia1 up to TopMetal1   0.76 nA   1 cut each      0.4 mA    <1e-5
TopMetal1 across to the top plate              0.76 nA   4 um            60 mA     <1e-7
bottom plate and tap stack to vss              0.76 nA   34 cuts a via   13.6 mA   <1e-7
=============================================  ========  ==============  ========  =======

Emitter wiring of the unit and the replica
------------------------------------------
The units copy the replica's base-emitter voltage, so any drop in a unit's emitter wiring that the
replica does not repeat at its own current moves the unit current. At 27 C a bare junction moves by
1 % for every 0.26 mV, and we match the two drops to well inside that. Extraction gives npn13G2
wiring no resistance, so both were worked out from the drawn metal with the sheet and cut
resistances that the kit's layer stack file (``sg13g2_typ.itf``) and Magic's extraction file agree
on: 110 mohm/sq for Metal1, 88 mohm/sq for Metal2 and 9 ohm a Via1 cut.

For the unit we take ``re_dc_mohm`` from ``make feeds``, 123 mohm from the devices through the
unit's Metal1 plane into the test cell's ground sheet out to its reference planes. About 70 mohm of
it is the kit cell's own emitter Via1 (128 cuts a unit), 14 mohm the eight Via1 fields into the
plane (624 cuts), and the remaining 38 mohm the Metal2 straps, the plane and the sheet. The split
takes every cut of a group at an equal share.

For the replica the path runs from its 16 emitter cuts in the kit cells (0.5625 ohm) along the
Metal2 strap and leg, through the 78-cut Via1 field and across the Metal1 pad to the near edge of
pin vss. A finite-difference solve of these layers on a 0.05 um grid, run outside the project's
scripts, gives 1.005 ohm. By hand, the strap (2.5 um of 1.555 um a device, both in parallel) and
the 3 um leg out to the field's top give 0.071 and 0.150 ohm, which leaves 0.221 ohm to the field
and the pad, where the current crosses 6.2 um of Metal2 and Metal1 as well as the 78 cuts
(0.115 ohm in parallel). As first drawn, to the point label of pin vss on its 1 um stub, the replica had
0.845 ohm.

The currents come from an operating point of the ``bias`` bench's tt deck at code 16, with the
replica's current and each unit's emitter drop across its ``xle`` feed printed (2026-12-23,
extracted). The units take 16.19 mA each and the replica 1.982 mA, a ratio of 8.17, and at code 31
and ff_hot the same deck gives 24.10 mA and 2.936 mA (8.21). The replica therefore matches the
unit when its return is 8.17 x 123 mohm, 1.005 ohm, and the leg's length was set to that.

================================  ==========  ==========  ==========  ==========  =============
Point                             Unit drop   Replica R   Rep. drop   Difference  Mirror error
================================  ==========  ==========  ==========  ==========  =============
tt, code 16, as first drawn       1.992 mV    0.845 ohm   1.675 mV    0.32 mV     1.2 %
tt, code 16, redrawn              1.992 mV    1.005 ohm   1.992 mV    <0.01 mV    <0.05 %
ff_hot, code 31, redrawn          2.964 mV    1.005 ohm   2.951 mV    0.01 mV     0.05 %
max sheet and cut R, redrawn      3.79 mV     1.890 ohm   3.746 mV    0.04 mV     0.2 %
min sheet and cut R, redrawn      1.26 mV     0.648 ohm   1.284 mV    -0.03 mV    -0.1 %
================================  ==========  ==========  ==========  ==========  =============

The mirror errors use the bare junction's 0.26 mV a percent and are upper bounds. In the same deck,
1.06 ohm added under the replica raised the unit current by 2.90 % for 2.10 mV, so the macro's own
sensitivity is nearer 0.72 mV a percent. The last two rows take the minimum and maximum styles of
Magic's extraction file (85 and 135 mohm/sq for Metal1, 73 and 103 mohm/sq for Metal2, 5 and 20 ohm
a Via1 cut). A return drawn in metal alone would track the unit's metal but not its Via1 fields,
and at 20 ohm a cut the first drawing fell 0.66 mV short. That is why the replica drops through a
Via1 field of the unit's cut count scaled by the current ratio, 78 against 624 / 8.17.

We drew the return in metal rather than adding a device, such as an rsil resistor, that the
schematic would also carry. The unit's emitter resistance is metal and Via1, and only the same
layers follow it over process and temperature. An rsil of 1 ohm would be mostly its end
resistance, with a spread and temperature coefficient of its own. Extraction sees neither return,
so the macro's SPICE carries both: the unit's 123 mohm as ``rdc`` of the ``xle`` feeds, and the
replica's 1.005 ohm as ``rrep_return`` in ``spice/pa60.spice``. Without the second, the simulated
unit current sat about 2.8 % below the drawn one at tt. The block benches of the DAC, the replica
and the buffer loop instantiate the replica alone and leave its return out (about 3 mV on the
replica node at full scale). The replica's pin vss must join the macro's ground sheet directly, because
every 10 mohm between the pin and the sheet adds 0.03 mV, about 0.1 % of unit current.

DAC reference moved into the array
----------------------------------
The reference diode (MRt and MRb) and the buffer bias (MBt and MBb), a third of a unit each, were
drawn as two 8-finger strips under the channel, in a well of their own. Their outer fingers sat
0.8 um from that well's edge, with no dummies, and their centroid lay about 212 um from the array's.
A gradient or a well-proximity shift between them and the units is a gain error of the whole DAC,
which the trim then pays for in codes.

Both branches now sit inside the array's well, in the centre column of two rows added either side
of the centre row: the reference below it and the buffer bias above. Each keeps its 8 fingers of
16/1 um (one triode finger, then seven cascode fingers) and is centred in its slot between two
seven-finger dummy strips 1 um away. The other six slots of both rows hold dummy units, and the
rows end in the usual four-finger dummies. The two rows are a mirror pair about the centre row, so
the fixed part and every binary group keep their centroid at the array's centre, and the
reference's centroid is now 19.6 um (one row pitch) below it. Four Metal3 tracks of the centre
column run from the channel up to the buffer row and replace the old Metal5 stubs: vdd, gline and
ibuf over the middle of the slot, and vdd over the right-hand dummy, which no column track
crosses. The block grows from 331.2 x 335.8 um to 331.2 x 379.2 um (111,200 to 125,600 um2).

The branches keep a diffusion of 8 fingers against a unit's 24, so the stress from the diffusion's
ends still differs between them, as it did before.

Magic's extraction carries no well-proximity or gradient terms, so the DAC's simulated figures do
not move. Before is the layout at 999c076 and after is this one, both extracted, with the DAC bench
(``signoff sim signoff/trim_dac.toml trim_dac --corner tt,ff_hot`` before, ``signoff run
signoff/trim_dac.toml`` after). The gain is the output current at code 31 over IREF.

=========================  ==========  ==========
Figure at tt               Before      After
=========================  ==========  ==========
DNL, worst step            0.0030 LSB  0.0030 LSB
output at code 0           1.4723 mA   1.4723 mA
output at code 31          2.4611 mA   2.4611 mA
LSB                        31.90 uA    31.90 uA
gain at code 31            230.01      230.01
=========================  ==========  ==========

The worst DNL over the five corners is 0.035 LSB at ss_hot in both (``signoff run
signoff/trim_dac.toml`` at 999c076 and now). The trim codes of the 600 samples of ``make
trim-samples`` (4 to 26, at 48f32b1) spread from random mismatch only, and the move does not change
that in simulation, because every device keeps its size. In four samples at tt (``signoff sim signoff/pa60.toml trim --corner
tt --samples 4``, extracted) the trim chose codes 22, 15, 11 and 14, and the trimmed current lay
between 33.955 and 34.128 mA. With the new layout, pa60's bench ``dac`` at tt gives a DNL of
0.0035 LSB and 2.4604 mA at code 31 (``signoff sim signoff/pa60.toml dac --corner tt``).

DC paths of the trim DAC
------------------------
The worst case is code 31 at ff_hot. The DAC bench in ``signoff run signoff/trim_dac.toml`` prints
the currents there (extracted): 2.940 mA at iout, 2.973 mA from vdd, 12.76 uA through the reference
and 12.78 uA into the buffer bias. The DAC sees no RF drive. A unit then carries 38.2 uA, and every
column holds 11 units, 0.42 mA. We take the whole current as entering and leaving at the bus ends,
where the pins are. Cut counts are read from the written GDS.

=========================================================  ========  =============  ========  =====
Path                                                       Current   Width or cuts  Limit     Ratio
=========================================================  ========  =============  ========  =====
vdd bus in Metal4, at the pin end                          2.97 mA   2.4 um         4.8 mA    0.62
iout bus in Metal4, at the pin end                         2.94 mA   2.4 um         4.8 mA    0.61
Via3 of a column's vdd or iout track onto its bus          0.42 mA   6 cuts         2.4 mA    0.18
vdd and iout tracks in Metal3, one column                  0.42 mA   0.4 um         0.8 mA    0.53
Via2 of a unit's vdd or iout strap onto its track          38 uA     1 cut          0.4 mA    0.10
vdd, mid and iout straps in Metal2, one unit               38 uA     2.0 um         4.0 mA    0.01
Via1 of the inner triode source stripe onto its strap      25 uA     1 cut          0.4 mA    0.06
inner triode source stripe in Metal1                       25 uA     0.24 um        0.36 mA   0.07
contacts of the inner triode source stripe                 25 uA     45 cuts        13.5 mA   <0.01
reference and buffer: tracks, buses, Via2 and Via3         12.8 uA   0.4 um, 1 cut  0.4 mA    0.03
=========================================================  ========  =============  ========  =====

The three triode fingers at a unit's VDD end share two source stripes, and the inner stripe feeds
two of them, so it carries two thirds of the unit's current. The reference's current also runs
through the gline and iref buses, the Metal5 stubs and single Via4 cuts of the enable switch, all
at least 0.4 um or one cut. Before this change the vdd and iout buses were 0.4 um wide, 3.72 and
3.68 times their 0.8 mA, and each column's track met its bus through one Via3 cut, 1.05 times its
limit. The worst ratio was 3.72 before and is 0.62 now, both on the vdd bus.

DC paths of the supply decap and the DC block
---------------------------------------------
The supply decap's only DC is the gate leakage of its 41 pF of NMOS: 9.31 uA at ff_hot, from an
operating point of the extracted block at 1.26 V and 85 C (the deck of ``signoff sim
signoff/rf_passives.toml supply_decap --corner ff_hot`` with an operating point in place of its AC
analyses, run outside the benches). VDD and VSS each reach the block at one pin, so none of the
supply's own current passes through it. Should the macro's top level ever feed VDD along the
block's TopMetal1 bus, that bus would need a row for the macro's current. Each of the four rows
takes a quarter of the leakage.

=========================================================  ========  =============  ========  =====
Path                                                       Current   Width or cuts  Limit     Ratio
=========================================================  ========  =============  ========  =====
VDD bus in TopMetal1                                       9.3 uA    4.0 um         60 mA     <0.01
TopVia1 into a row's gate stack                            2.3 uA    4 cuts         5.6 mA    <0.01
Via1 to Via4 of a row's gate stack                         2.3 uA    16 cuts each   6.4 mA    <0.01
gate bar of a row in Metal1, doubled in Metal2             2.3 uA    0.96 um        0.96 mA   <0.01
channel stripe in Metal2 to the mid bar                    2.3 uA    0.2 um         0.6 mA    <0.01
mid bars and the feed to the damping resistor in Metal2    9.3 uA    1.8 um         3.6 mA    <0.01
tie rails in Metal1                                        9.3 uA    0.8 um         0.8 mA    0.01
spine in Metal1 to the VSS pin                             9.3 uA    2.0 um         2.0 mA    <0.01
=========================================================  ========  =============  ========  =====

The DC block carries no DC. An operating point of the extracted block at ff_hot with 1.26 V across
a and b (run in the same way from the deck of bench ``dc_block``) gives exactly 0 A, because the
kit's cap_rfcmim has no DC path, and its guard ring only ties the substrate. The RF current at the
pins is AC and is not held against these DC limits.

=========================================================  ========  =============  ========  =====
Path                                                       Current   Width or cuts  Limit     Ratio
=========================================================  ========  =============  ========  =====
top plate feed in TopMetal1 to pin a                       0         5.0 um         75 mA     0
TopVia2 onto the pad of pin a                              0         6 cuts         60 mA     0
bottom plate feed in Metal5 to pin b                       0         5.0 um         10 mA     0
TopVia1 of pin b                                           0         30 cuts        42 mA     0
TopVia2 onto the pad of pin b                              0         6 cuts         60 mA     0
guard ring strip in Metal1 at pin vss                      0         1.86 um        1.86 mA   0
=========================================================  ========  =============  ========  =====

Neither layout was changed, so both worst ratios are the same as before: 0.01 for the supply decap
and 0 for the DC block.

Antenna deck on the drawn blocks
--------------------------------
``make layout`` runs the kit's antenna deck (``run_drc.py --antenna_only``) on the GDS of every
block drawn in ``layout/`` except the feed test cell, each in its own folder under
``build/antenna/``, and ``layout/drc_markers.py`` judges the report. Any marker fails the target.
The deck exits 1 on its own errors as well as on markers, so the report is the verdict, and a
report that is missing, cannot be read or lists no rule fails too. signoff's drc does not run the
antenna rules.

==============  ===================================================  =======
Block           First run                                            Now
==============  ===================================================  =======
bias_buffer     15 markers, Ant.b on Metal3 to TopMetal2, 3 a layer  clean
bias_filter     clean                                                clean
bias_replica    clean                                                clean
dc_block        clean                                                clean
odd_damp        clean                                                clean
pa_unit         clean                                                clean
replica_filter  clean                                                clean
supply_decap    clean                                                clean
trim_dac        clean                                                clean
==============  ===================================================  =======

The three markers of each layer in bias_buffer are the gates on EN: the two pull-ups (MENP and
MOFFP) and the NMOS of the EN inverter (MENN), 0.33 um2 of gate in all. EN runs the full height of
the channel as a Metal4 track, so the cumulative metal ratio far exceeds the 200 that Ant.b allows
without a protection diode. An antenna diode (DEN, 0.78 x 0.78 um) is now placed in the channel
below the first row and stacked up to the EN track, and the schematic carries it too, so that LVS
still matches (27 devices). With the diode the deck applies Ant.e (20,000), and bias_buffer is
clean. ``signoff run signoff/bias_buffer.toml`` passes with it (2026-12-23).

DEN was first the kit's n-type antenna diode, dantenna, from EN to VSS. With it, bench ``enable`` at
tt (``signoff sim signoff/pa60.toml enable --corner tt --samples 0``) did not finish within
signoff's 30 minutes. The time goes at the EN edge, where ngspice's steps collapse on the diode's
darea card: the first 5 us of the bench's deck, the edge included, ran in 3 s without the diode and
had not ended after 78 s with it. A lone dantenna driven by a 10 ns ramp through 1 kohm and 1 pF did
not finish in 10 s (against 0.02 s) at 85 C for every size from 0.45 to 2 um, and at 27 C for 0.45
and 0.78 um. With the card's transit time, breakdown or series resistance removed it runs. DEN is
therefore the kit's p-type antenna diode, dpantenna, from EN to the VDD well, which ran the same
test at all three diode corners and at -20, 27 and 85 C, and with which bench ``enable`` takes 40 s
and meets its row (off current 1.31 uA at tt). The diode is reverse biased while EN is low and
unbiased while EN is high. Note that it conducts if EN is driven above VDD, which no bench does (in
``powerup`` EN follows the supply).

odd_damp pins on TopMetal1
--------------------------
The LEF of odd_damp gave pins a and b on Metal5 as well as TopMetal1, each only the 1 um square
of the pad's TopVia1. The labels were points at the pad centres, which lie on the via, and Magic
writes a label on a via as both of its metals. The labels now cover the whole 3 um TopMetal1 pad,
so the LEF holds each pin as one TopMetal1 rectangle, with the Metal5 strap under it as an
obstruction. ``signoff run signoff/filters.toml`` passes its lef check with it (2026-12-23).

DC paths of the buffer, the bias filter and the odd-mode resistor
-----------------------------------------------------------------
These blocks carry little current, but the buffer's tracks are 0.6 um wide and most of its bars
meet them through a single Via3 cut. The worst case is code 31 at ff_hot. The base current of a
unit rises under drive, and the tables allow 55 uA a unit at code 16 near P1dB, or 68 uA at code
31, because the DAC gives (48 + code)/64 of its target. The P1dB sweep at ff_hot (``signoff sim
signoff/pa60.toml p1db --corner ff_hot --samples 0``, 2026-12-23, extracted, code 16) printed
31.9 uA a unit at P1dB, inside that allowance. The limits are the kit's for DC (SG13G2 Process
Specification, section 2.15), and a Metal2 wire under 0.3 um is taken at 0.6 mA/um. Cut counts
are taken from the written GDS.

The buffer's own currents do not follow the code, since its 10 uA bias is a fixed output of the
DAC. They come from the ff_hot deck of ``signoff sim signoff/bias_buffer.toml bias_buffer --corner
ff_hot`` (2026-12-23, extracted), rerun with the device currents printed. With the bench's own
loads (3 kohm to 0.75 V, 49 uA a unit) the buffer draws 0.463 mA from VDD. With the loads
replaced by two 68 uA sinks, M6 carries 0.378 mA, the sink M7 0.233 mA, the tail M5 0.131 mA and
each mirror side 66 uA, so 0.509 mA comes in at VDD and 0.377 mA leaves at VSS. Of the 0.145 mA
at out, 9 uA is the gate leakage of the two filters' C_F at 85 C. The output devices sit in two
rows of four units, each row with its own bars.

=================================================  ========  ===========  ========  =====
Path                                               Current   Width/cuts   Limit     Ratio
=================================================  ========  ===========  ========  =====
VDD track in Metal4, pin to the first PMOS row     0.51 mA   0.6 um       1.2 mA    0.42
vdd bar Via3 of an output row                      0.19 mA   1 cut        0.4 mA    0.47
vdd and out bars in Metal3, output row             0.19 mA   0.5 um       1.0 mA    0.19
out bar Via3 of an output row                      0.19 mA   1 cut        0.4 mA    0.47
out track in Metal4, output rows to the sink row   0.38 mA   0.6 um       1.2 mA    0.31
out bar Via3 of the sink row (M7)                  0.23 mA   1 cut        0.4 mA    0.58
tail bar Via3 (M5)                                 0.13 mA   1 cut        0.4 mA    0.33
vss bar in Metal3, sink row                        0.38 mA   0.5 um       1.0 mA    0.38
vss bar Via3 of the sink row                       0.38 mA   2 cuts       0.8 mA    0.47
VSS track in Metal4                                0.38 mA   0.6 um       1.2 mA    0.31
Metal2 stub and Via2 of a stripe (an M7 unit)      15 uA     0.2 um       0.12 mA   0.12
=================================================  ========  ===========  ========  =====

The vss bar of the sink row takes the sources of M5, M7 and M8, and it met its track through one
Via3 cut, a ratio of 0.94. A second cut above the bar now joins it to the track, and the worst
path is the sink row's out bar at 0.58. The supply current does not depend on the drive except
through the base current, so the VDD track stays below half its limit even with both units at the
allowance.

The bias filter carries one unit's base current from in through R_F to out and the stub. R_F
also carries the 4.5 uA of C_F gate leakage, which turns into the gate bars at the foot of the out
stack.

=================================================  ========  ===========  ========  =====
Path                                               Current   Width/cuts   Limit     Ratio
=================================================  ========  ===========  ========  =====
in, Metal4 from the pin to R_F                     73 uA     2 um         4 mA      0.02
Via2 and Via3 rows at the R_F in end               73 uA     4 cuts       1.6 mA    0.05
contacts at each R_F end (the kit's cell)          73 uA     6 cuts       1.8 mA    0.04
Metal2 from R_F to the out stack                   73 uA     1.0 um       2 mA      0.04
Via2, Via3 and Via4 of the out stack               68 uA     1 cut each   0.4 mA    0.17
TopVia1 of the out stack                           68 uA     1 cut        1.4 mA    0.05
TopMetal1 from the stack to the top plate          68 uA     4 um         60 mA     <0.01
=================================================  ========  ===========  ========  =====

An odd_damp carries no DC when the two units match, and no even-mode current either. The odd-mode
current that it damps is RF, which these limits do not cover. Its DC is bounded by a unit's
whole current flowing on one side only. Between the collectors that is 30 mA a unit at the full
code under drive (see DC paths of the unit) through the collector feed and choke, 0.21 ohm, which
gives 6.3 mV across 50 ohm, or 0.13 mA. Between the bases it is at most one unit's 68 uA. The
table holds the collector resistor.

=================================================  ========  ===========  ========  =====
Path                                               Current   Width/cuts   Limit     Ratio
=================================================  ========  ===========  ========  =====
pad in TopMetal1                                   0.13 mA   3 um         45 mA     <0.01
TopVia1 under each pad                             0.13 mA   1 cut        1.4 mA    0.09
Metal5 strap from the pad to the resistor end      0.13 mA   1.2 um       2.4 mA    0.05
Via2, Via3 and Via4 rows at each end               0.13 mA   8 cuts each  3.2 mA    0.04
Via1 and contacts at each end (the kit's cell)     0.13 mA   9 and 11     3.3 mA    0.04
=================================================  ========  ===========  ========  =====

No path of the filter or the odd-mode resistor came near its limit, and neither layout changed
for current.
