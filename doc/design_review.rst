Design review
=============

The plan of pa60 was reviewed before any design work, by passes that were given only the
specification and the plan and worked concrete cases through it by hand. A second round (R9 to R16)
read the plan again against the first cut. The table keeps each finding with its failing case, its
severity, the fix that went into the design, and the bench or run that now covers it with that
run's present result. Results of R1 to R8 are from the schematic of the first cut, from
``signoff run signoff/pa60.toml`` of 2026-12-21. Results of R9 to R16 are from the run of
2026-12-22 in which pa_unit, bias_buffer and trim_dac are simulated from their extracted layouts
and every other block from its schematic (called extracted below), unless the last column names
another run. R17 to R19 came from reading the whole circuit once every leaf was drawn, and their
results are from the run of 2026-12-22 at 783e017, in which all nine leaves are extracted.
R20 to R22 came from a third reading of the landed design, once the feeds were in question, and
their results are from the clean-clone CI run of 2026-12-23 at 30395e8,
with every leaf extracted and the feeds computed. R17 to R19 describe the design before the
feeds were computed, and its lines have since been retuned.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, and present result
   * - R1
     - Odd mode: with the units out of phase, n_in and n_out are virtual grounds, so the ports never
       see the mode and K says nothing about it. At ff_cold near 40 GHz only the lines' loss holds it.
     - high
     - odd_damp resistors (41 ohm each) between base_a and base_b and between coll_a and coll_b,
       which carry no even-mode current
     - bench ``oddmode`` at every corner: the odd-mode real part between the bases and between the
       collectors stays at least 0.203 ohm from 1 to 110 GHz, and a 1 ps kick into base_a alone
       decays to 2e-5 to 5e-5 of its early swing (``odd_decay``). Review case ``r1_no_odd_damp``:
       without the resistors the real part falls to -6.0 ohm at ff_cold and ``odd_decay`` is 0.31.
       These are the first cut's figures. The sign test and ``odd_decay`` have since given way to
       the opposite kicks of R11.
   * - R2
     - The stub and choke cold ends are no RF grounds on the chip, so S11 reads about -5.7 dB and
       S21 loses 1.4 dB, and the drawn unit's feeds extract with no inductance.
     - high
     - a local cap_rfcmim at every cold end with C_F and the damped bulk decap behind it, dc_blocks
       as cap_rfcmim, lumped feeds in pa60_core (base and collector 25 pH, emitter 10 pH), VDD
       through 0.1 ohm and 1 nH in every bench
     - benches ``sparam`` and ``p1db`` with the real cold ends at every corner: S11 -23.2 dB and S21
       9.11 dB at tt, S11 -23.5 dB and S21 7.55 dB at ss_hot, K at least 1.179 (ff_cold). The
       margin on S21 at ss_hot is 0.55 dB before layout.
   * - R3
     - Avalanche at bcs, 85 C, 1.26 V reverses the net base current under drive, and with
       R_F = 1 kohm the bias loop gain nears one, so the bias runs away. No corner covered fast and
       hot.
     - high
     - corner ff_hot, R_F = 500 ohm with C_F = 140 pF, and a buffer sink of 166 to 195 uA
     - bench ``p1db`` at ff_hot, swept to 3 dB of compression (not 3 dB past saturation, see the
       design notes): P1dB +12.30 dBm, peak collector-emitter voltage 2.48 V, net base current
       +12.9 uA a unit at P1dB (not reversed), filter residual step 0.37 mV. Review case
       ``r3_bias_filter_1k``: with R_F = 1 kohm (and 8 kohm in the replica) P1dB is
       +12.16 dBm and DC power 79.8 mW, and two levels past P1dB find no steady state (the filter
       step was still -113 mV and -28 K at +5 dBm in), against one level with 500 ohm. The
       runaway that the review predicted was not seen at the P1dB level itself.
   * - R4
     - Supply rejection does not close once the replica-node and collector paths add in phase.
     - high
     - replica_filter (20 kohm, 5 pF) ahead of the buffer, the buffer's gate decoupling to VDD, the
       bias filter at 500 ohm and 140 pF
     - bench ``psrr`` at every corner: at least 42.9 dB (ss_hot), 44.9 dB at tt. ``make psrr-paths``
       at tt gives -37.7 dB through the buffer, -41.1 dB through the DAC and -61.5 dB through the
       chokes. The buffer and DAC paths partly cancel here, and even added in phase they would give
       34.0 dB at tt and 32.9 dB at ss_hot.
   * - R5
     - One replica instance against six unit instances and an on-chip reference give about
       10.6 % sigma, and about 4.5 % of samples pin the code and miss the 6 % limit.
     - medium
     - IREF from the chip's bias generator, a replica of two instances against four a unit, trim
       span of 0.75 to 1.25 of target in 32 codes
     - bench ``trim``, 20 samples at tt, ss_cold and ff_cold in CI: untrimmed sigma 2.1 mA (6.0 %)
       at tt, no code pinned (codes 4 to 22), trimmed current 33.72 to 34.31 mA. The 200-sample run
       of the production procedure (``make trim-samples``, 2026-12-23 at 002c989, every drawn block
       extracted, the DAC's reference inside its array): sigma 5.7 % at tt, 5.1 % at ss_cold and
       6.3 % at ff_cold, no sample of 600 pinned (codes 2 to 24), none rejected, trimmed currents
       33.71 to 34.33 mA.
   * - R6
     - No unit size meets the gain, power and current budgets together.
     - medium
     - unit of Nx 16 (four instances of Nx 4), replica of Nx 2 at the unit's current density
     - ``make unit-nx`` (ss_hot): MSG 11.94, 11.41, 11.02 and 10.09 dB for Nx 10, 16, 20 and 30, K at
       60 GHz 0.98, 1.07, 1.10 and 1.13. ``p1db`` at ss_hot gives +10.70 dBm and ``bias`` at
       ss_cold holds the follower within 0.35 mV with the replica node near 0.93 V.
   * - R7
     - The P1dB bench's substitution on the filter voltage diverges at ss_hot (loop gain 1.35), the
       device temperature is a second slow state, and 24 levels cost 9 to 18 minutes a corner.
     - high
     - secant iteration on the filter voltage and the device temperature, Jacobian from finite
       differences at the first level and carried by the secant updates, warm-started from the
       previous level
     - bench ``p1db``: 12 to 13 levels and 26 to 34 short runs a corner, every level within 0.5 mV
       and 0.25 K except one past P1dB at tt and at ff_hot, and 168 to 264 s of CPU a corner in a
       whole run on 8 cores (208 s at tt, 206 s at ss_hot, 264 s at ff_hot).
   * - R8
     - A line with a constant series R has Q proportional to f, which overstates the loss at low
       frequency that K relies on, and the choke's R is also its DC resistance.
     - medium
     - each line section has a DC resistance from the metal's sheet resistance and an R-L skin
       ladder fitted to Q = 15 at 60 GHz, with Q rising as the square root of f
     - ``spice/line.spice`` keeps Q at 15 at 60 GHz and within about 10 % of its square-root law from
       10 to 110 GHz; ``sparam`` at ff_cold gives K_min 1.179 and mu_min 1.008, and ``p1db`` at
       ss_hot +10.70 dBm, both with the fitted line.
   * - R9
     - On the chip VDD also feeds the baseband, so the trim bench's reading of VDD alone would trim
       pa60 about 15 % low with 5 mA of idle baseband, and IREF off gives no clean baseline
       because the generator's 1 Mohm still runs the macro at about 2 mA.
     - high
     - a static CMOS input EN in trim_dac and bias_buffer. EN low pulls the DAC gate line to VDD,
       opens IREF from it and clamps the pin to VSS, and pulls the buffer output and so the bases
       to VSS. The trim reading becomes VDD current with EN high minus with EN low.
     - bench ``enable`` at every corner with the generator's 1 Mohm in place: the off current is
       0.18 uA (ss_cold) to 10.7 uA (ff_hot, MOS decap gate leakage) against the 20 uA row, and the
       supply current settles 2.6 to 6.5 us after EN rises. Bench ``trim`` runs the production
       procedure (``pa60/trim.py``) on the transistors with a 230 ohm load (5.2 mA) beside the
       macro on VDD, reading EN high less EN low at each code: 33.72 to 34.29 mA over 20 samples
       each at tt, ss_cold and ff_cold (run of 2026-12-22 at b9086ef, extracted), and
       ``tests/test_trim.py`` holds it against synthetic parts.
   * - R10
     - The P1dB solver finds an equilibrium whether or not it is stable, and a short run started
       there barely drifts, so a bias that would run away in silicon passes.
     - high
     - a finite-difference Jacobian of the filter voltage and the device temperature at the level
       nearest P1dB and at the last level, from runs long enough to resolve the drift; a level is
       accepted only when every eigenvalue is negative, and the slowest time constant is a row
     - bench ``p1db``, row ``slow_tau`` at every corner (at most 125 ns, R_F C_F over 1 - 0.4):
       43.9 ns (ss_hot) to 62.6 ns (ff_hot), every eigenvalue negative. The bench took 515 to 663 s of CPU
       a corner when run two at a time and 782 to 1,141 s in a whole run beside other jobs, over
       the 8 minutes that the fix allowed. ``tests/test_stability.py`` checks that an unstable Jacobian is refused. Review
       case ``r10_rf_2k`` (R_F = 2 kohm, ff_hot) misses the row at 263 ns at the level nearest
       P1dB (166 ns at the last level), with every eigenvalue still negative: in this design the
       net base current at P1dB stays positive (22 uA a unit), so raising R_F slows the loop but
       did not make it grow.
   * - R11
     - A positive real part of the odd-mode impedance does not prove odd-mode stability, since the
       probe sees the damping and the transistor branch in parallel, and a gear step of 1 ps damps
       a 40 GHz ring by itself.
     - high
     - opposite 1 ps current kicks into the two bases, trapezoidal at 0.23 ps, the growth of
       v(coll_a) - v(coll_b) judged between the last two 250 ps windows, idle and at about P1dB
       drive, and the odd_damp routes as 75 um lines either side of each resistor
     - rows ``odd_growth`` at every corner and ``odd_growth_mismatch`` over 20 samples at ff_cold
       (idle only): 0 everywhere, the kick having decayed below the floor before the last two
       windows. The real part is still printed (0.21 ohm at the collectors,
       0.46 ohm at the bases). ``tests/test_odd.py`` runs the measurement on a 40 GHz resonator
       with negative resistance, which must read as growing.
   * - R12
     - The P1dB bench read DC power and the net base current while the supply network and the
       buffer were still settling within the 0.5 ns run.
     - medium
     - DC power from the collector feed currents plus the bias chain's quiescent current, the net
       base current from the base feeds, and the residual of every slow state printed
     - bench ``p1db`` prints the filter, temperature, supply and buffer residuals at P1dB.
       ``make p1db-hold`` holds the level nearest P1dB for 10 ns at tt with the filter and the
       temperatures pinned: the DC power from the device currents at that level, 47.84 mW, is
       within 0.39 % of the supply's own 48.03 mW at the end of the 10 ns, while the supply
       reading of the 0.5 ns run (50.14 mW) is 4.7 % high. The supply and buffer residuals fall
       to -0.9 and 7.6 mV/us. The supply network is now a solved state of its own, started at its
       driven DC level in every run (design notes, P1dB sweep on a sagging supply).
   * - R13
     - The gain budget did not hold: 7.55 dB of S21 at ss_hot on the schematic left nothing for
       layout.
     - high
     - gain budget measured network by network (design notes), a larger RF ground at the choke's
       cold end and the lines retuned on the extracted unit
     - bench ``sparam``, extracted, before R17: S21 7.06 dB at ss_hot, 9.35 dB at ff_cold. After
       R17 the schematic gives 8.67 dB at ss_hot (``signoff sim ... --schematic``), so the 8.5 dB
       aimed for there is met at every corner.
   * - R14
     - Power-up at code 31 and ss_cold settled in 10.8 us, over the 10 us row, because the 10 uA
       reference slews the gate line of all 77 unit sources.
     - high
     - a start-up boost that sinks about 50 uA from the gate line until a copy of the reference
       device carries its share
     - bench ``powerup`` at codes 16 and 31, the slower gated: 8.89 us worst (ss_hot, code 31),
       7.53 us at ss_cold
   * - R15
     - The macro held about 243,000 um2 of MIM, 1.39 times what the kit recommends for a whole
       chip, in devices above the PCell's 8 pF.
     - medium
     - C_F as six NMOS of 200/10 um (about 148 pF) and the bulk decap as NMOS gate capacitance
     - ``python3 -m pa60.mim`` and ``tests/test_mim.py`` on the netlists: 33,000 um2 in 22
       devices, the largest 7.35 pF (the buffer's gate decoupling). Supply rejection 41.1 dB,
       phase margin 54.3 deg and power-up 8.89 us at their worst corners after the change.
   * - R16
     - The buffer's output PMOS was never shown saturated at 1.14 V and -20 C, and mu was only
       printed.
     - low
     - the bias bench prints the output PMOS's source-drain voltage against its saturation
       voltage; mu_min is a row
     - bench ``bias`` at ss_cold: 101 to 118 mV of margin over 20 samples; row ``mu_min`` at every
       corner, 1.0086 worst (ff_cold)
   * - R17
     - S21 at ss_hot had 0.06 dB of margin extracted (7.06 dB against 7 dB), and 6.98 dB at the
       crossing of slow transistors with fast passives, so a part at the edge of the process fails
       in production.
     - high
     - the emitter feed taken as 6 pH from the drawn strap instead of the 10 pH budget, and the
       lines and the chokes' cold-end capacitors retuned with all nine leaves drawn, holding K above
       1.18 and S11 below -18.8 dB (ten recorded attempts in the design notes)
     - ``signoff run signoff/pa60.toml`` of 2026-12-22 at 783e017, every leaf extracted: S21
       8.26 dB at ss_hot, 8.11 dB worst over 20 mismatch samples there (row ``s21_mismatch``).
       P1dB gave up 0.88 dB at ss_hot, to +10.48 dBm. With the same lines, 10 pH of emitter feed
       gives 6.90 dB, so the estimate is listed in ``signoff/pending``.
   * - R18
     - The same S21 at the crossings of ``make crossings``, where the lumped lines do not follow the
       passives' corner.
     - medium
     - the retuning above, which held the four crossings as well as the five corners
     - ``make crossings`` of 2026-12-22 at 3540195: S21 8.15 dB at ss with bcs passives, the
       lowest of the four crossings, K at least 1.13
   * - R19
     - mu_min was near 1 (1.0086 at ff_cold) with no frequency given, so a mode close to
       oscillation in band could not be told from a port that reflects by design.
     - medium
     - bench ``sparam`` prints the frequency of mu_min and the lowest mu above 10 GHz
     - same sign-off run: mu_min falls at 1 GHz at every corner, where the DC blocks make both ports
       reflective (S11 about -0.02 dB), 1.0086 at ff_cold. Above 10 GHz mu is at least 1.055
       (ff_hot and ff_cold), against the 1.05 held for a mode in band.
   * - R20
     - Stability rested on an uncomputed feed. With the emitter feed taken as 6 pH, K at ff_cold
       fell below 1 at 4.5 pH and to 0.454 at 1 pH, while S21 at ss_hot fell below 7 dB above
       about 9.6 pH, and the base feed carried the input match (S11 -6.8 dB at 15 pH).
     - high
     - feeds computed from a drawn test cell (R22); lines and ballast bypass retuned on them by
       ``make tune`` (bypass 13 um, lines in ``pa60_core``); rows ``s21_feeds``, ``s11_feeds``,
       ``k_feeds`` and ``mu_feeds`` with each feed inductance at 0.7 and 1.3 times its value, all
       eight combinations, K and mu also at codes 0 and 31, every corner
     - sign-off run of 2026-12-23, extracted: S21 at least 7.43 dB, S11 at most -9.93 dB, K at
       least 1.002 and mu at least 1.004 over the window (ff_cold, code 0, base and collector at
       1.3, emitter at 0.7). At the computed feeds S21 is 7.76 dB at ss_hot and K 1.0998 at ff_cold,
       short of the 8 dB and 1.1 aims. In the CI run at 170780e, with the replica's emitter return
       lumped, S21 is 7.79 dB (its aim still in ``signoff/pending``) and K 1.102, which meets its
       aim; the window gives 7.46 dB, -10.06 dB, 1.003 and 1.006. Case
       ``r20_lines_for_estimated_feeds``: the landed lines on the computed feeds give 5.89 dB at
       ss_hot.
   * - R21
     - The unit's emitter current left through a 7 um Metal1 pin, with the rest of the plane under
       OBS: about 30 mA at code 31 under drive against the kit's 1 mA/um.
     - high
     - pin e is the emitter plane's top edge and side edges (130.8 um of Metal1), which the
       macro's ground sheet abuts; the LEF notes the join
     - ``signoff run signoff/pa_unit.toml`` (LEF check passed); the table of DC paths in the design
       notes, every path at most 0.61 of its limit at 30 mA a unit
   * - R22
     - A feed calculation on the unit alone cannot give the emitter feed, because the return of
       each line reaches the emitter plane through ground that the unit does not hold.
     - high
     - test cell ``layout/feed_cell.tcl`` (the unit, its line ends over a Metal1 sheet, the
       emitter joined as the macro joins it), checked by the kit's DRC in ``make layout``;
       ``layout/feeds.py`` takes the partial inductances and solves the T, tested against closed
       forms; ``make feeds`` checks ``pa60_core`` against it in CI; a 'tool:' row in
       ``signoff/pending``
     - ``make feeds`` of 2026-12-23: base 9.08 pH with 1.038 ohm at 60 GHz, collector 6.68 pH with
       0.467 ohm, emitter 0.72 pH with 0.188 ohm, and pytest ``tests/test_feeds.py``
   * - R27
     - The DC paths that set the bias broke the kit's current densities: the replica's two
       collectors met in one Via1 cut and along the kit cell's 0.24 um Metal1 bar (8.2 times over
       at code 31 and ff_hot), and the DAC's iout and vdd buses were 0.4 um of Metal4 (3.7 times).
     - high
     - a Metal1 collector strap with a Via1 array over each replica device, a 2 um column and a
       3 um emitter leg; DAC buses of 2.4 um with a Via3 row a track; a current-density table for
       every drawn block at code 31 and ff_hot; a 'tool:' row in ``signoff/pending``
     - the design notes' DC path tables, worst ratio 0.79 (the replica's collector Metal1); the
       block configurations ``replica``, ``trim_dac``, ``bias_buffer``, ``filters`` and
       ``rf_passives`` SIGNOFF PASS on 2026-12-23
   * - R28
     - signoff checks no antennas, and the kit's antenna deck failed bias_buffer on Ant.b at the
       gates on EN, which see the full-height Metal4 channel track.
     - medium
     - an antenna diode on EN in the buffer (dpantenna to the VDD well), in schematic and layout; the kit's antenna deck run on
       every drawn block by ``make layout``, failing on any marker or a missing report; a 'tool:'
       row in ``signoff/pending``
     - ``make layout`` of 2026-12-23: all nine drawn blocks clean, bias_buffer from 15 markers
   * - R29
     - The trimmed current's largest change from 27 C, the 85 C side, was labelled its change from
       -20 C to 85 C.
     - medium
     - row renamed; 85 C side stated alone
     - 16.1 to 18.4 %, extracted, CI run at 170780e

R9, R10 and R11 were also raised by a later reading of the plan, as the trim reading on a shared
supply, the P1dB equilibrium accepted without a stability test, and the odd-mode sign test. They are
kept once, here.

The review cases of R1, R3, R10 and R20 are kept as patches in ``tests/cases`` and run with
``make review-cases``, outside CI. Each is a variant of the design that the review found at fault.
Results of ``make review-cases`` of 2026-12-22, each case's bench at its corner with the drawn
blocks extracted:

- ``r1_no_odd_damp`` (oddmode, ff_cold): misses ``odd_growth`` at 0.93 under drive. The idle kick
  still decays, and the real parts fall to -1.13 ohm (bases) and -0.29 ohm (collectors).
- ``r3_bias_filter_1k`` (p1db, ff_hot): the bench did not finish within its 25 minutes, run beside
  other jobs. In its log the level nearest P1dB has a slowest time constant of 136 ns, above the
  125 ns of ``slow_tau``, and the sweep needed five to six runs a level past P1dB.
- ``r10_rf_2k`` (p1db, ff_hot): misses ``slow_tau`` at 263 ns, as in the table.
- ``r20_lines_for_estimated_feeds`` (sparam, ss_hot), run on 2026-12-23 at f451d49: S21 5.89 dB
  and S11 -5.42 dB, against the 7 dB and -7 dB rows. The lines that were tuned for 25, 25 and
  6 pH without resistance do not fit the computed feeds.
