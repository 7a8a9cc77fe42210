pa60 datasheet
==============

pa60 is a two-way 60 GHz power amplifier hard macro on IHP SG13G2 for the transmit path of a 60 GHz
radio. At typical it gives 9.6 dB of gain and +10.3 dBm of output P1dB into 50 ohm at 60 GHz from a
1.2 V supply. Two identical common-emitter npn13G2 units share one input node and one output node.
Each unit's series line transforms twice the port impedance (100 ohm) to the unit's own optimum
source or load, so the lines split and combine the power while they match, and there is no separate
combiner. A diode-connected replica sets the quiescent current. It is fed by a 5-bit PMOS current
DAC whose code is trimmed in production to 34 mA at 27 C and 1.2 V. A two-stage op-amp buffers the
replica's voltage into both bases through RC low-pass filters, which also keep the noise of a supply
shared with the digital baseband away from the bases. With EN low the bias is off and the macro
draws only leakage.

Block diagram
-------------

::

           VDD ──┬── supply_decap ──┬── choke a ──┐                      ┌── choke b ──┐
                 │                  │             │                      │             │
   RFIN ─ dc_block ─ n_in ─┬─ line_in_a ─ base_a ─[pa_unit a]─ coll_a ─ line_out_a ─┬─ n_out ─ dc_block ─ RFOUT
                           │              │   odd_damp           odd_damp           │
                           └─ line_in_b ─ base_b ─[pa_unit b]─ coll_b ─ line_out_b ─┘
                                          │
                            base stubs, cold ends bf_a and bf_b
                                          │
    IREF ─> trim_dac ─> bias_replica ─> replica_filter ─> bias_buffer ─┬─> bias_filter a ─> bf_a
            TRIM[4:0], EN                                       EN     └─> bias_filter b ─> bf_b

Lines, stubs and chokes are lumped models with Q = 15 at 60 GHz, outside the drawn core. The
odd_damp resistors carry no current in the even mode that the ports drive, and they damp the odd
mode that the ports cannot see. All nine leaf blocks are drawn: pa_unit, bias_buffer, trim_dac,
bias_replica, replica_filter, bias_filter, odd_damp, dc_block and supply_decap.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - pin
     - type
     - description
   * - RFIN
     - RF in
     - 50 ohm, DC-blocked inside
   * - RFOUT
     - RF out
     - 50 ohm, DC-blocked inside
   * - VDD
     - supply
     - 1.2 V +/-5 %, may be shared with the digital baseband
   * - VSS
     - ground
     - emitters, substrate and bias ground
   * - IREF
     - bias in
     - 10 uA PTAT, sunk from the pin by the chip's bias generator
   * - EN
     - static CMOS in
     - high runs the macro, low turns the bias off and leaves only leakage
   * - TRIM[4:0]
     - static CMOS in
     - trim code at VDD levels, binary, code 16 is mid-scale

The SPICE order of the macro is ``pa60 rfin rfout vdd vss iref en trim4 trim3 trim2 trim1 trim0``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 22 12 20

   * - parameter
     - min
     - typical
     - max
     - note
   * - VDD at the macro's pins
     - 1.14 V
     - 1.20 V
     - 1.26 V
     - IR drop included
   * - temperature
     - -20 C
     - 27 C
     - 85 C
     - device self-heating on top
   * - IREF, sunk from the pin
     - 8.43 uA
     - 10 uA at 27 C
     - 11.93 uA
     - proportional to absolute temperature
   * - IREF source
     -
     - 1 Mohm beside 0.5 pF
     -
     - as in the testbenches
   * - EN and TRIM[4:0] levels
     - VSS
     -
     - VDD
     - static CMOS
   * - RF source and load
     -
     - 50 ohm
     -
     -
   * - available input power
     -
     -
     - +6 to +7 dBm
     - characterised up to 3 dB of gain compression

The figures below are held at five corners. The passives and the npn13G2 follow the slow or fast
corner of the kit together with the MOS devices.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - process
     - VDD
     - temperature
     - res, cap, hbt
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.14 V
     - -20 C
     - wcs
   * - ss_hot
     - ss
     - 1.14 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.26 V
     - -20 C
     - bcs
   * - ff_hot
     - ff
     - 1.26 V
     - 85 C
     - bcs

Electrical characteristics
--------------------------

Every figure is simulated in ngspice with all nine leaf blocks from their extracted layouts and the
lines, stubs, chokes and unit feeds as lumped elements (extracted below). A limit marked project is
the project's own row, and every other limit is the specification's. Typical is tt, and worst is
the worst of the five corners unless the condition says otherwise. The runs are named by letter:

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - run
     - command
     - sources, date
   * - A
     - ``signoff run signoff/pa60.toml`` in a clean-clone run of ``.ci/run``, every row at the five
       corners, and the model fitted at each; it ends SIGNOFF OPEN on one project margin in
       ``signoff/pending``, and both planted faults are caught
     - commit 170780e, 2026-12-23
   * - B
     - ``make trim-samples``, the production trim on 200 mismatch samples at tt, ss_cold and ff_cold
     - commit 002c989, 2026-12-23
   * - C
     - ``make curves CURVES_RUN=`` the spec folder of run A, the curves of run A and bench
       ``iq_code`` at tt, ss_cold and ff_cold, 27 C and 1.2 V
     - commit 2704340, 2026-12-23
   * - D
     - ``make model-compression model-supply model-ripple``, the model fitted anew at the five corners
     - commit 2704340, 2026-12-23
   * - E
     - ``make crossings``, benches ``sparam``, ``loop``, ``dac`` and ``bias`` at four corners
       outside the specified set
     - commit 170780e, 2026-12-23

The five runs simulate the same circuit. Run B started at 002c989, before the buffer's EN antenna
diode and second vss cut were drawn, which leave its DC trim unchanged, and the commits from
170780e to 2704340 change documents and pictures only.

RF at 60 GHz, 50 ohm ports, bias running at mid-scale code 16, not trimmed:

.. list-table::
   :header-rows: 1
   :widths: 26 20 14 12 18 10

   * - parameter
     - condition
     - limit
     - typical
     - worst (corner)
     - from
   * - S21
     - 60 GHz
     - at least 7 dB, also over 20 samples at ss_hot (project), aim 8 dB (project, missed)
     - 9.66 dB
     - 7.79 dB (ss_hot), 7.69 dB over 20 samples there
     - extracted, A
   * - S11
     - 60 GHz
     - at most -7 dB
     - -15.8 dB
     - -12.4 dB (ff_cold)
     - extracted, A
   * - Rollett K, lowest
     - 1 to 110 GHz
     - above 1
     - 1.267
     - 1.102 (ff_cold), 1.083 at code 0
     - extracted, A
   * - mu, lowest
     - 1 to 110 GHz, lowest at 1 GHz at every corner, where the DC blocks reflect
     - above 1 (project)
     - 1.0118
     - 1.0087 (ff_cold)
     - extracted, A
   * - mu, lowest above 10 GHz
     - 10 to 110 GHz, the 10 GHz edge of the slope from 1 GHz
     - printed
     - 1.068
     - 1.066 (ff_cold and ff_hot)
     - extracted, A
   * - gain
     - -15 dBm tone, transient
     - at least 7 dB
     - 9.64 dB
     - 7.77 dB (ss_hot)
     - extracted, A
   * - output P1dB
     - power sweep
     - at least +4 dBm
     - +11.03 dBm
     - +9.85 dBm (ss_cold)
     - extracted, A
   * - DC power at P1dB drive
     - tt only
     - at most 90 mW
     - 53.0 mW
     - tt only
     - extracted, A
   * - Psat, largest output of the sweep
     - sweep ends at 3 dB of compression, so a lower bound
     - at least +10 dBm (stretch)
     - +12.87 dBm
     - +11.56 dBm (ss_hot)
     - extracted, A
   * - peak PAE
     - power sweep
     - at least 12 % (stretch)
     - 23.8 %
     - 18.7 % (ss_hot)
     - extracted, A
   * - peak collector-emitter voltage
     - at P1dB
     - printed
     - 1.98 V
     - 2.18 V (ff_cold)
     - extracted, A
   * - slowest time constant of bias and device temperature
     - under drive, at P1dB and at the last level
     - 0 to 125 ns (project)
     - 53.1 ns
     - 59.2 ns (ss_cold)
     - extracted, A
   * - odd-mode growth after opposite kicks into the bases
     - idle and at P1dB drive, and 20 mismatch samples idle at ff_cold
     - at most 0.9 (project)
     - 0 (decayed)
     - 0 (decayed everywhere)
     - extracted, A

The two mu figures describe different things. The lowest mu of every corner falls at 1 GHz, where
the DC blocks make both ports reflective (S11 near 0 dB), and mu then rises steadily with frequency.
The lowest mu above 10 GHz is the value at the 10 GHz edge of that same slope, not a mode in band.
In band mu has its own minima: at ff_cold (the deck of the CI run at 30395e8, mu against frequency)
they are 1.23 at 26.5 GHz, 1.20 at 53.5 GHz and 1.17 at the 110 GHz edge, so the closest approach
of a mode in band is about 1.2 there.

Outside the five corners, every row that the benches of run E carry is met at each of its four
crossings: ss at 1.26 V and -20 C, ff at 1.14 V and 85 C, ss at 1.14 V and 85 C with bcs passives,
and ff at 1.26 V and -20 C with wcs passives. S21 is lowest with slow transistors and fast passives
(7.59 dB), K is lowest with fast transistors and slow passives (1.025), and the buffer's phase
margin is lowest at ff, 1.14 V and 85 C (53.9 deg), all extracted. The margins aimed at on the
computed feeds, S21 of 8 dB and K of 1.1, are not held at those two crossings, where the aims do
not apply.

Bias and supply:

.. list-table::
   :header-rows: 1
   :widths: 26 20 14 12 18 10

   * - parameter
     - condition
     - limit
     - typical
     - worst (corner)
     - from
   * - quiescent current after trim
     - production trim read through EN beside a 5.2 mA load, 27 C, 1.2 V, tt, ss and ff process,
       20 mismatch samples each
     - 34 mA +/-6 %
     - 33.76 to 34.27 mA
     - 34.27 mA (ss_cold)
     - extracted, A
   * - quiescent current after trim
     - as above, 200 samples each
     - 34 mA +/-6 %
     - 33.73 to 34.31 mA
     - 34.32 mA (ff_cold)
     - extracted, B
   * - quiescent current before trim
     - code 16, 27 C, 1.2 V, 20 samples
     - printed
     - 30.7 to 38.5 mA
     - 30.4 mA (ss_cold) to 39.1 mA (ff_cold)
     - extracted, A
   * - sigma of the untrimmed current
     - code 16, 27 C, 1.2 V, 200 samples
     - printed
     - 2.13 mA (6.0 %)
     - 2.39 mA, 6.6 % (ff_cold)
     - extracted, B
   * - largest change of the trimmed current from its 27 C value, at -20 C or 85 C
     - code held from the trim at 27 C and 1.2 V, tt, ss and ff process, 20 mismatch samples each
     - printed
     -
     - 16.1 to 18.4 % over the three corners
     - extracted, A
   * - rejection from VDD to each base
     - 10 MHz
     - at least 30 dB
     - 45.9 dB
     - 41.4 dB (ss_hot), 40.8 dB over 20 samples
     - extracted, A
   * - supply current with EN low
     - IREF still sunk
     - at most 20 uA (project)
     - 1.31 uA
     - 10.7 uA (ff_hot)
     - extracted, A
   * - settling after power-up
     - VDD and IREF ramp from zero over 1 us, slower of codes 16 and 31
     - at most 10 us (project)
     - 6.98 us
     - 8.97 us (ss_hot)
     - extracted, A
   * - settling after EN rises
     - code 16, supply current within 1 % and buffer output within 2 mV
     - printed
     - 5.35 us
     - 6.48 us (ss_hot)
     - extracted, A

Bias buffer, inside the macro:

.. list-table::
   :header-rows: 1
   :widths: 26 20 14 12 18 10

   * - parameter
     - condition
     - limit
     - typical
     - worst (corner)
     - from
   * - output against the replica node
     - DC
     - at most 2 mV
     - 0.48 mV
     - 0.51 mV (ss_cold), 1.43 mV over 20 samples
     - extracted, A
   * - loop gain at DC
     - real load
     - at least 40 dB
     - 54.1 dB
     - 47.5 dB (ss_hot)
     - extracted, A
   * - phase margin
     - real load
     - at least 45 deg, 50 deg over 20 samples at ff_cold (project)
     - 57.2 deg
     - 54.2 deg (ff_hot), 53.9 deg over 20 samples at ff_cold
     - extracted, A

Curves
------

.. figure:: pa60_sparam.png

   S21 (solid) and S11 (dashed) from 1 to 110 GHz at the five corners, with the limits at 60 GHz.
   Extracted, run A.

.. figure:: pa60_rollett_k.png

   Rollett K from 1 to 110 GHz at the five corners. Extracted, run A.

.. figure:: pa60_power.png

   Output power, gain and PAE against available input power at 60 GHz at the five corners, code 16.
   Each level has the bias filter and the device temperatures in steady state. A diamond marks P1dB.
   Every level settled within the bench's runs, so no level carries the cross of the legend. The
   sweep's small-signal gain lies 0.15 to 0.17 dB below S21 at every corner (7.62 dB at ss_hot
   against 7.79 dB), so it is not the figure that the gain limit is held to. Extracted, run A.

.. figure:: pa60_psrr.png

   Rejection from VDD to the unit bases, the worse of the two, from 1 to 100 MHz at the five corners.
   Extracted, run A.

.. figure:: pa60_iq_code.png

   Quiescent current against trim code at 27 C and 1.2 V at tt, ss and ff process, without mismatch,
   with the window that the trimmed current must meet. Extracted, run C.

The curves are drawn by ``doc/plot_curves.py`` with ``make curves`` (run C).

Bias trim
---------

The units run at a PTAT current, which holds their gm, and with it the gain, over temperature. The
trim sets that current once, at 27 C and 1.2 V, and by design the trimmed current then lies about
17 % above its 27 C value at 85 C (run A). That is the side of the largest change in the table of
bias and supply: a PTAT current moves further over the 58 K from 27 C to 85 C than over the 47 K
down to -20 C. At -20 C the current lies below its 27 C value, but run A's reading there was not
kept, so no figure is given for that side or for the span from -20 C to 85 C. The DAC spans about
0.75 to 1.23 of its mid-scale current in 32 binary steps, and the macro's current rises
monotonically with the code (run C):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - process
     - code 0
     - code 16
     - code 31
     - step
   * - tt
     - 26.64 mA
     - 35.63 mA
     - 43.94 mA
     - 0.550 to 0.567 mA
   * - ss
     - 26.04 mA
     - 34.72 mA
     - 42.72 mA
     - 0.530 to 0.547 mA
   * - ff
     - 26.88 mA
     - 36.18 mA
     - 44.81 mA
     - 0.571 to 0.584 mA

One step is about 1.6 % of 34 mA. In the 200-sample run (run B) the production procedure rejected
no part, the chosen codes span 2 to 24, and the trimmed currents lie from 33.71 to 34.33 mA. No
sample of the 600 reaches either end of the code range, although the untrimmed currents spread
from 30.4 to 43.3 mA. 562 samples took 2 or 3 reading pairs, 36 took 4 or 5, and 2 took all 6.

Production trim procedure
~~~~~~~~~~~~~~~~~~~~~~~~~

The tester trims each part at 27 C and 1.2 V with ``pa60.trim.trim(read, noise_ma)``. It takes
its readings through a function ``read(code, enable)`` that sets TRIM[4:0] and EN, waits for the
supply to settle and returns the VDD current in mA, so the same procedure runs on a tester and on
the transistors. Because VDD is shared with the baseband, no single reading is the macro's current.
The macro's current at a code is the reading with EN high less the reading with EN low taken right
after it at the same code, with the baseband held static. A baseband load that drifts slowly then
adds only its drift over one pair.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - step
     - what the procedure does
   * - search
     - starts at code 16 and keeps the nearest codes read below and at or above 34 mA. Each next
       code is estimated from the reading nearest the target, with the current taken as
       proportional to 48 + code, and is held where both sides can still be finished with the
       pairs left.
   * - count
     - at most 6 pairs (12 readings), because five comparisons cannot tell apart the 33 places
       where the target can fall among 32 codes. In run A every sample took 2 to 5 pairs.
   * - choice
     - the nearer of the two adjacent codes whose currents straddle 34 mA, the lower one on a tie
   * - acceptance
     - the chosen code's current must lie within 34 mA +/- 6 % less a guard of 4 sigma of a pair
       (4 x 1.41 x the rms noise of one reading, which may be 0 to 0.25 mA)
   * - rejection
     - a part whose code 0 already reads above the window, whose code 31 reads below it, or whose
       DAC leaves no code in it (a gap or a non-monotonic step at the target) is rejected with the
       reason. No local search is made around a non-monotonic step.
   * - bad reading
     - a missing, non-numeric or non-finite reading stops the trim with an error

The trim bench runs this procedure on the transistors with a 230 ohm resistor (about 5.2 mA) beside
the macro on the VDD pin, which the procedure is not told. Each reading pair is one simulation: an
operating point and a 40 ns transient with EN high, then EN low and a second operating point. The
bench's row is the macro's own pin current at the chosen code, measured apart from the reading.

Supply, reference and control
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - requirement
   * - VDD
     - The characteristics assume VDD fed through 0.1 ohm and 1 nH. The 1.14 V minimum applies at
       the macro's pins. At ss_hot the buffer has only about 30 mV of supply margin, so the chip's
       supply drop must be counted into it. The supply current reaches about 49 mA under drive
       (62.1 mW at ff_hot, +3 dBm in, run A).
   * - decoupling
     - The macro holds its own decoupling (supply_decap, a damped MOS capacitor with a 26 x 26 um
       cap_rfcmim, and a 56.8 x 56.8 um cap_rfcmim at each choke's cold end). No external capacitor
       is assumed.
   * - supply noise
     - The rejection to the bases is at least 30 dB at 10 MHz, but it falls below 30 dB under
       about 2.6 MHz and reaches 20.7 dB at 1 MHz at ss_hot (run A). Baseband supply noise in that
       band must be kept low enough on its own.
   * - IREF
     - 10 uA at 27 C, proportional to absolute temperature, sunk from the pin. The characteristics
       assume a source of 1 Mohm beside 0.5 pF. With EN low the pin is clamped to VSS, and the
       generator may keep sinking.
   * - EN
     - High runs the macro. Low pulls the DAC's gate line to VDD and the buffer output, and with it
       both bases, to VSS, so the macro draws only leakage (at most 20 uA). The supply current
       settles within 7 us after EN rises.
   * - TRIM[4:0]
     - Static, at VSS or VDD levels, held from the chip's fuse or register bank. The response to a
       code change while the macro runs is not characterised.
   * - power-up
     - VDD and IREF may rise together, with EN and TRIM[4:0] following VDD. The supply current
       settles within 10 us of a 1 us ramp from zero.
   * - MIM area
     - 33,863 um2 in 22 devices, the largest 7.35 pF, which counts against the kit's recommended
       MIM total for the whole chip (``python3 -m pa60.mim`` over the netlists at 3540195).

Behavioural model
-----------------

``pa60/model.py`` predicts the macro in a system simulation: gain, AM-AM and AM-PM compression of a
60 GHz carrier, and the AM that the supply puts on it, slowly (over the supply range) or as a
ripple. Powers are in dBm and amplitudes in sqrt(mW)::

    A_out = g A_in / (1 + u^(2p))^(1/(2p)),   u = g A_in / A_sat                 (Rapp)
    phase = phase_0 + k_1 P_in + k_2 P_in^2                                      (P_in in mW)
    ln g(V) = ln g_0 + (S_c + S_b H_dc)(V - V_0),   A_sat(V) = A_sat,0 (1 + S_sat (V - V_0))
    dln A_out / dV = (1 - w)(S_c + S_b H(f)) + w (S_sat + S_bsat H(f)),   w = u^(2p) / (1 + u^(2p))

A ripple reaches a carrier in compression through the saturated output rather than the gain, which
the share w carries. Each sideband of a sinusoidal ripple of peak v lies at
20 log10(v / 2) plus 20 log10 of the magnitude of dln A_out / dV, against the carrier.

The bench ``model`` fits every parameter at its corner from short runs of the transistors through
the same netlists as every other bench, and writes them with their sources to ``model.json`` in its
run folder. The drive levels are 0.5 ns transients at 60 GHz with the bias filter voltage, the
die temperature and the supply network in steady state, as in the P1dB sweep.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - parameter
     - symbol
     - taken from
   * - gain_db, phase_deg
     - g_0, phase_0
     - a -20 dBm tone
   * - psat_dbm, smoothness
     - A_sat,0, p
     - the Rapp law through the levels of +2 and +8 dBm
   * - am_pm_deg_per_mw, am_pm_deg_per_mw2
     - k_1, k_2
     - the phase change at the same two levels
   * - gain_vdd_per_v
     - S_c
     - S21 at VDD +/- 20 mV with the bias filter nodes held through 1 uH
   * - gain_base_per_v
     - S_b
     - S21 with the filter nodes held 2 mV above and below their operating point
   * - base_dc_per_v
     - H_dc
     - the bases' operating point at VDD +/- 20 mV, bias loop running
   * - base_ripple_re, base_ripple_im
     - H(f)
     - small-signal transfer from VDD to the worse base at 10 MHz
   * - sat_vdd_per_v, sat_base_per_v
     - S_sat, S_bsat
     - the +8 dBm level with its slow states held, VDD +/- 20 mV and filter +/- 5 mV, less the
       gain's share

The model's figures at the five corners, each fitted at its corner (model, run A), beside the
transistors' P1dB from the P1dB sweep of the same run (extracted):

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 8 12 14 10 12 14

   * - corner
     - gain
     - Psat
     - p
     - P1dB, model
     - P1dB, transistors
     - AM-PM at P1dB
     - S_sat
     - sidebands at P1dB, 10 mV at 10 MHz
   * - tt
     - 9.50 dB
     - 13.51 dBm
     - 1.87
     - +11.07 dBm
     - +11.03 dBm
     - 5.2 deg
     - 6.3 dB/V
     - -55.9 dBc
   * - ss_cold
     - 8.43 dB
     - 12.64 dBm
     - 1.72
     - +9.82 dBm
     - +9.85 dBm
     - 5.4 deg
     - 6.7 dB/V
     - -55.9 dBc
   * - ss_hot
     - 7.62 dB
     - 12.35 dBm
     - 1.80
     - +9.76 dBm
     - +9.87 dBm
     - 2.2 deg
     - 6.3 dB/V
     - -55.5 dBc
   * - ff_cold
     - 11.29 dB
     - 14.59 dBm
     - 1.94
     - +12.30 dBm
     - +12.30 dBm
     - 6.6 deg
     - 6.1 dB/V
     - -56.0 dBc
   * - ff_hot
     - 10.55 dB
     - 14.44 dBm
     - 1.96
     - +12.20 dBm
     - +12.09 dBm
     - 3.6 deg
     - 6.0 dB/V
     - -56.0 dBc

The gain is that of the transient at -20 dBm, which lies 0.15 to 0.17 dB below S21, as in the P1dB
sweep. The supply reaches the bases 42 to 49 dB down at 10 MHz, and S_b is only 2.1 to 4.8 per volt
of base bias, so at P1dB drive the sidebands come from the collectors through S_sat. In
small signal they lie at -64 to -66 dBc. Over the supply range, with the bias loop settled, the gain
moves 0.86 to 1.17 dB/V (run D).

The model's P1dB lies 0.05 dB above the transistors' at tt (+11.08 dBm against +11.03 dBm), where
the goal is at most 1 dB. The model is fitted through the levels of +2 and +8 dBm and checked at
+5 dBm, where it lies within 0.15 dB of the transistors at every corner. Over the five corners the
model's P1dB lies from 0.11 dB below to 0.11 dB above the transistors'. The laws are fitted up to
+8 dBm, and the records stop there, because beyond it the AM-PM series is an extrapolation, which
already turns back at +8 dBm at four corners.

The records too long for a CI run come from the model (``make model-compression``,
``make model-supply`` and ``make model-ripple``, run D, model):

AM-AM and AM-PM against available input power (``make model-compression``), output power with the
phase change from small signal in brackets:

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - corner
     - -10 dBm
     - 0 dBm
     - +4 dBm
     - +6 dBm
     - +8 dBm
   * - tt
     - -0.51 dBm (0.4 deg)
     - +9.12 dBm (3.4 deg)
     - +11.90 dBm (6.3 deg)
     - +12.69 dBm (6.7 deg)
     - +13.13 dBm (2.3 deg)
   * - ss_cold
     - -1.58 dBm (0.4 deg)
     - +8.00 dBm (3.5 deg)
     - +10.79 dBm (6.6 deg)
     - +11.63 dBm (7.1 deg)
     - +12.13 dBm (2.6 deg)
   * - ss_hot
     - -2.39 dBm (0.1 deg)
     - +7.30 dBm (1.1 deg)
     - +10.29 dBm (2.6 deg)
     - +11.23 dBm (3.8 deg)
     - +11.80 dBm (5.3 deg)
   * - ff_cold
     - +1.29 dBm (0.6 deg)
     - +10.83 dBm (4.7 deg)
     - +13.36 dBm (8.0 deg)
     - +14.00 dBm (6.6 deg)
     - +14.33 dBm (-4.6 deg)
   * - ff_hot
     - +0.54 dBm (0.3 deg)
     - +10.19 dBm (2.3 deg)
     - +12.96 dBm (4.3 deg)
     - +13.72 dBm (4.5 deg)
     - +14.12 dBm (1.3 deg)

Gain, Psat and the output at each corner's P1dB drive against VDD, with the bias loop settled
(``make model-supply``):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - VDD 1.14 V
     - VDD 1.20 V
     - VDD 1.26 V
   * - tt
     - 9.45 dB, 13.14 dBm, 10.91 dBm
     - 9.50 dB, 13.53 dBm, 11.09 dBm
     - 9.56 dB, 13.90 dBm, 11.24 dBm
   * - ss_cold
     - 8.43 dB, 12.65 dBm, 9.83 dBm
     - 8.49 dB, 13.05 dBm, 9.99 dBm
     - 8.54 dB, 13.42 dBm, 10.14 dBm
   * - ss_hot
     - 7.62 dB, 12.38 dBm, 9.77 dBm
     - 7.69 dB, 12.75 dBm, 9.94 dBm
     - 7.76 dB, 13.11 dBm, 10.09 dBm
   * - ff_cold
     - 11.17 dB, 13.84 dBm, 11.93 dBm
     - 11.23 dB, 14.23 dBm, 12.13 dBm
     - 11.30 dB, 14.61 dBm, 12.31 dBm
   * - ff_hot
     - 10.45 dB, 13.72 dBm, 11.85 dBm
     - 10.50 dB, 14.10 dBm, 12.04 dBm
     - 10.55 dB, 14.47 dBm, 12.21 dBm

Each AM sideband of a 10 mV peak ripple at 10 MHz on VDD against the carrier
(``make model-ripple``):

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - corner
     - -20 dBm in
     - 0 dBm in
     - +4 dBm in
     - +6 dBm in
     - +8 dBm in
   * - tt
     - -65.9 dBc
     - -60.2 dBc
     - -53.7 dBc
     - -51.4 dBc
     - -50.0 dBc
   * - ss_cold
     - -65.6 dBc
     - -59.6 dBc
     - -53.5 dBc
     - -51.2 dBc
     - -49.8 dBc
   * - ss_hot
     - -63.8 dBc
     - -59.8 dBc
     - -54.3 dBc
     - -51.9 dBc
     - -50.3 dBc
   * - ff_cold
     - -66.4 dBc
     - -59.6 dBc
     - -53.0 dBc
     - -51.0 dBc
     - -49.9 dBc
   * - ff_hot
     - -65.7 dBc
     - -60.5 dBc
     - -53.9 dBc
     - -51.6 dBc
     - -50.3 dBc

The sidebands scale with the ripple, 6 dB for each doubling. Every record ran to its end, with no
failure.

Feeds
-----

Extraction gives the units' feeds no inductance and their wiring no resistance, so each feed is a
lumped series element in ``spice/pa60_core.spice``: its inductance and resistance at 60 GHz, and its
resistance at DC, with the resistance rising as the square root of frequency between them. The
values come from ``layout/feeds.py`` over the test cell ``layout/feed_cell.tcl`` (``make feeds``,
2026-12-23 at f451d49):

.. list-table::
   :header-rows: 1
   :widths: 22 20 28 30

   * - feed (each unit)
     - inductance at 60 GHz
     - resistance at 60 GHz
     - resistance at DC
   * - base
     - 9.08 pH
     - 1.038 ohm
     - 0.222 ohm
   * - collector
     - 6.68 pH
     - 0.467 ohm
     - 0.145 ohm
   * - emitter
     - 0.72 pH
     - 0.188 ohm
     - 0.123 ohm

These figures assume the ground join drawn in the test cell, which the macro must keep: its Metal1
ground sheet under the lines abuts each unit's pin e along the whole top edge (under the output
line) and along both side edges, and meets the substrate ties (pin vss) on the same side edges.
The unit's LEF repeats this in its closing comment lines. The line ends land on the unit's
TopMetal1 pads (pins b and c) across their width, through 90 and 52 TopVia2 cuts.

The rows ``s21_feeds``, ``s11_feeds``, ``k_feeds`` and ``mu_feeds`` hold the design with each feed
inductance at 0.7 and 1.3 times its value, all eight combinations at every corner, and K and mu also
at trim codes 0 and 31. The figure below (``make feed-sweep``, 2026-12-23, extracted) moves one
feed at a time from half to twice its value. Within the window S21 at ss_hot stays above 7.4 dB and
K at ff_cold above 1.06, and K reaches 1 only with the base feed at twice its value.

.. image:: pa60_feeds.png

Not yet characterised
---------------------

The following are not covered by any bench or run, or are open:

- noise figure
- harmonics and the output spectrum beyond the 60 GHz tone; AM-PM only through the model, fitted
  up to +8 dBm in
- load-pull and source-pull away from 50 ohm, and large-signal operation into a mismatched load
- ESD (the ports carry no protection of their own)
- reliability of the units at a peak collector-emitter voltage of up to 2.42 V, above the 1.6 V
  open-base breakdown of npn13G2 (each base sees a low DC impedance by design)
- the drawn layout of the macro as a whole, with its lines, stubs and chokes, so its outline and
  pin placement are not given
- inductance of the units' feeds by any field solver or measurement. The feeds are computed by
  partial elements from a drawn test cell (section "Feeds"), which ``signoff/pending`` lists as
  the stand-in for an extraction. The window rows scale their inductances, not their resistances,
  which carry about 10 % of mesh error of their own.
- Psat above the end of the sweep at 3 dB of compression
