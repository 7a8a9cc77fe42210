# pa60

pa60 is a two-way 60 GHz power amplifier hard macro on IHP SG13G2 for the transmit path of a 60 GHz radio. Two identical common-emitter npn13G2 units share one input node and one output node. Each unit's series line transforms twice the port impedance (100 ohm) to the unit's own optimum source or load, so the lines split and combine the power while they match, and there is no separate combiner (Bohsali, *Millimeter-Wave CMOS Power Amplifiers Design*, section 2.4.3). A diode-connected replica sets the quiescent current. It is fed by a 5-bit PMOS current DAC with a production trim code, and its voltage is buffered by a two-stage op-amp into both bases through RC low-pass filters.

```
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
```

Lines, stubs and chokes are lumped models with Q = 15 at 60 GHz, outside the drawn core. The odd_damp resistors carry no current in the even mode that the ports drive and damp the odd mode that the ports cannot see.

## Results

The figures are from `signoff run signoff/pa60.toml` in the clean-clone run of `.ci/run` of 2026-12-23 at commit 170780e, in which all nine leaf blocks are simulated from their extracted layouts and the units' feeds are the computed ones. The model's figures come from the model bench of the same run, fitted at each corner from its own short runs of the extracted circuit. The typical column is at tt (1.2 V, 27 C), and the worst column is the worst of the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot. Quiescent currents are at 27 C and 1.2 V at tt, ss and ff, over 20 fixed-seed mismatch samples each.

| figure | limit | extracted, typical | extracted, worst (corner) |
|---|---|---|---|
| S21 at 60 GHz | at least 7 dB (project aim 8 dB, missed) | 9.66 dB | 7.79 dB (ss_hot), 7.69 dB over 20 samples there |
| S11 at 60 GHz | at most -7 dB | -15.8 dB | -12.4 dB (ff_cold) |
| Rollett K, lowest from 1 to 110 GHz | above 1 (project aim 1.1) | 1.267 | 1.102 (ff_cold), 1.083 at code 0 |
| mu, lowest from 1 to 110 GHz | above 1 | 1.0118 at 1 GHz | 1.0087 (ff_cold) at 1 GHz; in band at least 1.20 |
| S21, S11, K and mu with each feed inductance at 0.7 and 1.3 times its value | as above | | 7.46 dB, -10.06 dB, 1.003 and 1.006 (ss_hot and ff_cold) |
| gain of a -15 dBm tone, bias running | at least 7 dB | 9.64 dB | 7.77 dB (ss_hot) |
| output P1dB | at least +4 dBm (project aim +9.5 dBm) | +11.03 dBm | +9.85 dBm (ss_cold) |
| DC power at P1dB drive | at most 90 mW | 53.0 mW | tt only |
| peak collector-emitter voltage at P1dB | printed | 1.98 V | 2.18 V (ff_cold) |
| Psat, largest output of the sweep (stretch) | at least +10 dBm | +12.87 dBm | +11.56 dBm (ss_hot) |
| peak PAE (stretch) | at least 12 % | 23.8 % | 18.7 % (ss_hot) |
| slowest time constant of the bias and temperature under drive | 0 to 125 ns | 53.1 ns | 59.2 ns (ss_cold) |
| odd-mode growth after opposite kicks, idle and driven | at most 0.9 | 0 | 0 (decayed, all and 20 samples at ff_cold) |
| rejection from VDD to each base at 10 MHz | at least 30 dB | 46.2 dB | 41.6 dB (ss_hot), 41.0 dB over 20 samples |
| buffer follow error | at most 2 mV | 0.48 mV | 0.51 mV (ss_cold), 1.43 mV over 20 samples |
| buffer loop gain at DC | at least 40 dB | 54.1 dB | 47.5 dB (ss_hot) |
| buffer phase margin | at least 45 deg | 57.2 deg | 54.2 deg (ff_hot), 53.8 deg over 20 samples at ff_cold (row 50 deg) |
| settling after power-up, slower of codes 16 and 31 | at most 10 us | 6.98 us | 8.97 us (ss_hot) |
| supply current with EN low | at most 20 uA | 1.31 uA | 10.7 uA (ff_hot) |
| quiescent current after the production trim, read through EN beside a 5.2 mA load | 34 mA +/-6 % | | 33.72 to 34.30 mA over the three corners |
| quiescent current at mid-scale, before trim | printed | | 31.1 to 40.6 mA over the three corners |
| largest change of the trimmed current from its 27 C value, at -20 C or 85 C | printed | | 16.1 to 18.4 % over the three corners |
| output P1dB of the model | goal: within 1 dB of the transistors at tt | +11.08 dBm, 0.05 dB above the transistors | +9.76 dBm (ss_hot), 0.11 dB below the transistors |
| carrier over each AM sideband, 10 mV peak at 10 MHz on VDD, P1dB drive (model) | at least 40 dB (project) | 55.9 dB | 55.5 dB (ss_hot) |

Extraction gives the units' feeds no inductance and their wiring no resistance, so each feed is a lumped series element in `pa60_core`, computed by `layout/feeds.py` (`make feeds`, run in CI, which fails if `pa60_core` differs from it by more than 3 %). The script takes the drawn test cell `layout/feed_cell.tcl` (a unit with the ends of its lines in TopMetal2 over a Metal1 ground sheet, joined to the emitter plane as the macro joins it), meshes its metal, and fits a T to the impedance between the two line ends by partial elements. On 2026-12-23 at f451d49 it gave a base feed of 9.08 pH with 1.038 ohm at 60 GHz (0.222 ohm at DC), a collector feed of 6.68 pH with 0.467 ohm (0.145 ohm) and an emitter feed of 0.72 pH with 0.188 ohm (0.123 ohm), against the estimates of 25, 25 and 6 pH without resistance before. The lines and the ballast bypass were retuned on them by `make tune` (design notes, Feeds computed, and the lines retuned on them). The rows `s21_feeds`, `s11_feeds`, `k_feeds` and `mu_feeds` hold S21, S11, K and mu with each feed inductance at 0.7 and 1.3 times its computed value, all eight combinations at every corner, K and mu also at trim codes 0 and 31; the resistances are not scaled. Of the margins aimed at on the computed feeds, the 1 dB of S21 is missed by 0.21 dB and stands in `signoff/pending` with its attempts, while K of 1.1 and P1dB of +9.5 dBm are met (design notes, P1dB margin and P1dB sweep on a sagging supply). `make feed-sweep` draws S21 at ss_hot and K at ff_cold against each feed from half to twice its value ([doc/pa60_feeds.png](doc/pa60_feeds.png)): within the window S21 stays above 7.4 dB and K above 1.06, and K reaches 1 only with the base feed at twice its value. At the crossings of the specified ranges (`make crossings`, 2026-12-23 at 170780e, extracted) S21 is at least 7.59 dB and K at least 1.025. The lowest mu of every corner falls at 1 GHz, where the DC blocks make both ports reflective, and rises to about 1.07 at 10 GHz; in band its lowest point at ff_cold is 1.20 at 53.5 GHz. Nothing extracts inductance, so `signoff/pending` keeps a 'tool:' row for the feeds with `make feeds` as its stand-in.

The macro's MIM area is 33,863 um2 in 22 devices, the largest 7.35 pF (`python3 -m pa60.mim build/xschem/*.spice spice/pa60.spice spice/pa60_core.spice`). At the level nearest P1dB at tt, a run of 10 ns with the bias filter and the device temperatures held (`make p1db-hold`, before the retuning) gave the bench's DC power within 0.4 %. The units run at a PTAT current, so by design the trimmed current rises with temperature: it lies about 17 % above its 27 C value at 85 C. That is the side of the table's largest change: a PTAT current moves further over the 58 K from 27 C to 85 C than over the 47 K down to -20 C. At -20 C the current lies below its 27 C value, but the sign-off run's reading there was not kept, so no figure is given for that side or for the span from -20 C to 85 C. The sweep of the P1dB bench stops at 3 dB of compression, where the output still rises slowly, so Psat is a lower bound.

The production trim (`pa60/trim.py`) reads the macro's current as the VDD current with EN high less that with EN low at the same code, so the baseband on the shared supply drops out, and searches the code from mid-scale in at most 6 such pairs (12 readings). In the sign-off run it trimmed every sample with 2 to 5 pairs, beside a 5.2 mA load that it is not told. In 200 fixed-seed mismatch samples at each of tt, ss_cold and ff_cold (`make trim-samples`, 2026-12-23 at commit 002c989, extracted, with the DAC's reference inside its array and the replica's emitter return drawn) no part was rejected and none pinned at an end of the code range, the trimmed currents lie from 33.71 to 34.33 mA, and the codes span 2 to 24. 562 parts took 2 or 3 pairs, 36 took 4 or 5, and 2 needed all 6. The untrimmed sigma is 5.7 % at tt, 5.1 % at ss_cold and 6.3 % at ff_cold. `python3 -m pa60.trim_records` prints these figures from the run, and `make trim-samples` ends with it.

The behavioural model (`pa60/model.py`) gives gain, AM-AM (a Rapp law), AM-PM and the AM that the supply puts on the carrier, with every parameter fitted by the bench `model` from short runs of the transistors at the same corner. Its P1dB lies 0.12 dB above the transistors' at tt, and from 0.11 dB below to 0.12 dB above at the other corners. A 10 mV ripple at 10 MHz on VDD puts sidebands at about -54 dBc on a carrier at P1dB, and these come from the collectors, because the gain hardly follows the base bias.

The datasheet, `doc/datasheet.rst`, gives the figures by condition with their runs, the curves (S-parameters and Rollett K, output power, gain and PAE against drive, supply rejection, quiescent current against code, each at its corners), the trim procedure, the model with its records, and what is not yet characterised.

## Layout

All nine leaf blocks are drawn, each by one Magic script in `layout/`, and each is signed off with zero DRC errors, an LVS match, a LEF abstract that signoff's lef check holds to the layout, and one row on the block alone. The small leaves share configurations: the two RF passives in `signoff/rf_passives.toml`, the bias filter and the odd-mode resistor in `signoff/filters.toml`, and the replica and its filter in `signoff/replica.toml`.

| block | configuration | drawn as | row on the block alone |
|---|---|---|---|
| pa_unit | `signoff/pa_unit.toml` | four npn13G2 of Nx 4 in a row from the kit's KLayout PCell, TopMetal1 collector strap and base manifold fed from the centre, where the line ends land on TopMetal1 pads, each emitter strap dropping into a Metal1 plane beside its device | MSG at 60 GHz of at least 10.4 dB: 12.11 dB at ss_hot extracted, with the computed feeds (`signoff sim signoff/pa_unit.toml pa_unit`, 2026-12-23) |
| bias_buffer | `signoff/bias_buffer.toml` | rows of kit devices on a Metal4 channel, input pair and mirror common-centroid with dummies, four 70 x 70 um gate-decoupling MIMs | phase margin of at least 50 deg over 20 samples at ff_cold: 58.3 deg extracted |
| trim_dac | `signoff/trim_dac.toml` | 77 PMOS unit sources in an 11 x 7 common-centroid array, each binary group centred, a row of dummy units above and below, and the reference diode and buffer-bias branch in two mirrored rows beside the centre row, between dummies in the array's well | worst step against one LSB over the 32 codes at most 0.5 LSB: 0.035 LSB at ss_hot extracted, without mismatch |
| dc_block | `signoff/rf_passives.toml` | one 20 x 20 um cap_rfcmim, both plates out through the guard ring on 5 um feeds to TopMetal2 pads | insertion loss at 60 GHz between 50 ohm ports of at most 0.2 dB: 0.187 dB at ff_cold extracted |
| supply_decap | `signoff/rf_passives.toml` | a 26 x 26 um cap_rfcmim beside four rows of eight 10/10 um NMOS gate fingers, the 33 x 0.5 um rppd upright at the end of the rows | peak impedance at VDD from 10 MHz to 10 GHz behind 0.1 ohm and 1 nH of at most 10 ohm: 9.23 ohm at ss_hot extracted |
| bias_filter | `signoff/filters.toml` | six 20-finger NMOS gate capacitors in rows between substrate tap rails, the stub's rfcmim in the corner with its bottom plate stacked down onto its guard ring, the out port on its TopMetal1 plate | rejection from in to out at 10 MHz of at least 10.8 dB: 13.17 dB at ff_hot extracted |
| odd_damp | `signoff/filters.toml` | one rppd, each end stacked straight up to Metal5 and over to a TopMetal1 pad | real part of the impedance between a and b at 60 GHz from 37.5 to 62.5 ohm: 45.96 ohm (ff_hot) to 53.56 ohm (ss_cold) extracted |
| bias_replica | `signoff/replica.toml` | two npn13G2 of Nx 1 from the same PCell as the unit's and in its orientation, side by side on a Metal1 collector strap with a Via1 array over each device, the emitter return drawn through a Via1 field to match the units' emitter drop, the beta-compensation rppd beside them | headroom left to the DAC at its full-scale current of at least 0.16 V: 0.193 V at ss_cold extracted |
| replica_filter | `signoff/replica.toml` | one 57.7 x 57.7 um cap_cmim with the 20 kohm rppd upright beside it | rejection from the replica node to the buffer input at 10 MHz of at least 13 dB: 14.28 dB at ff_cold extracted |

The feeds of the unit are not extracted and stay lumped in `pa60_core`, as computed from the test cell. pa60 simulates every block from its layout. Magic counts the DC block's MIM plates against the substrate on top of the kit's model, which costs the drawn block about 0.11 dB of loss (see the design notes). Magic extracts every gate finger as a device of its own, over 3,000 in the DAC and the buffer, 120 in the bias filter and 32 in the supply decap, so `layout/merge_fingers.py` merges the parallel fingers of Magic's netlist into one device each, keeping every wire capacitance and the schematic's device names, and `signoff/pa60.toml` names those netlists. The same step gives the replica's two npn13G2, which share all their nets, the schematic's names, so that the decks' starts on their thermal nodes still land. The planted layout fault (`tests/faults/ballast_shorted.patch`, one ballast resistor drawn shorted) fails the unit's LVS. The unit's LEF gives pin e as the top and side edges of its emitter plane, which the macro's Metal1 ground sheet abuts, and the substrate ties meet that sheet lower on the sides. `layout/feed_cell.tcl` draws this join around the unit, with the ends of the input and output lines in TopMetal2, as the structure from which the feeds are calculated. Its strips have the tuned lines' widths (62 and 19.1 um). It has no configuration of its own, and `make layout` runs the kit's deck on it.

![feed test cell layout](doc/feed_cell_layout.png)

![pa_unit layout](doc/pa_unit_layout.png)
![feed_cell layout](doc/feed_cell_layout.png)
![bias_buffer layout](doc/bias_buffer_layout.png)
![trim_dac layout](doc/trim_dac_layout.png)
![dc_block layout](doc/dc_block_layout.png)
![supply_decap layout](doc/supply_decap_layout.png)
![bias_filter layout](doc/bias_filter_layout.png)
![odd_damp layout](doc/odd_damp_layout.png)
![bias_replica layout](doc/bias_replica_layout.png)
![replica_filter layout](doc/replica_filter_layout.png)

The pictures are drawn by `doc/plot_layout.py` with `make layout-plots`.

## Running it

Two commands cover the work. The first runs the whole amplifier at the typical corner (a 60 GHz tone with the bias running), the second builds everything from source, runs the tests and signs off every configuration in `signoff/`, which is what CI runs.

```
make typical
make check
```

The tools needed are ngspice (45), xschem, Magic, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off. Every drawn block's configuration ends with `SIGNOFF PASS`. `signoff/pa60.toml` meets every locked row, the model's goal and both planted circuit faults (a buffer decoupling returned to VSS, caught by the supply rejection row, and an output line entered at 5.115 ohm instead of 51.15 ohm, caught by the model's P1dB row), and ends with `SIGNOFF OPEN`, because one project margin stands in `signoff/pending`. That list, which CI prints, holds five rows: the feeds, which nothing extracts ('tool:', with `make feeds` standing in); the current densities and the antennas, which signoff does not check ('tool:', with the design notes' DC path tables and the kit's antenna deck in `make layout` standing in); the S21 of 8 dB aimed at on the computed feeds (7.79 dB at ss_hot), with its three recorded attempts; and the 100 ns free run of the P1dB level (`make p1db-free`), whose filter node still moves 0.96 mV against the sweep's 0.5 mV tolerance. The K of 1.1 (1.102 at ff_cold) and the P1dB of +9.5 dBm (+9.85 dBm at ss_cold) aimed at on the computed feeds are met.

Longer runs are make targets outside CI: `make tune` (the lines retuned over the corners, the crossings and the feed window, printing the values it chose and the margins at each corner), `make feed-sweep` (S21 and K against each feed, and its plot), `make review-cases` (the design review's failing cases), `make trim-samples` (200 mismatch samples of the trim a corner), `make crossings` (each block's shortest bench at the crossings of the specified ranges), `make p1db-hold` (the level nearest P1dB held for 10 ns), `make psrr-paths` (supply rejection path by path), `make unit-nx` (unit MSG against its size), `make model-compression`, `make model-supply` and `make model-ripple` (the model's AM-AM and AM-PM, gain and Psat over the supply range, and the sidebands of a supply ripple, fitted anew at the five corners), `make curves` (the datasheet's plots from the last sign-off run) and `make layout-plots` (a picture of each drawn block's layout in `doc/`).

## Ports

| pin | type | description |
|---|---|---|
| RFIN | RF in | 50 ohm, DC-blocked inside |
| RFOUT | RF out | 50 ohm, DC-blocked inside |
| VDD | supply | 1.2 V +/-5 %, shared with the digital baseband |
| VSS | ground | emitters, substrate and bias ground |
| IREF | bias in | 10 uA PTAT, sunk by the chip's bias generator |
| EN | static CMOS in | high runs the macro, low turns the bias off and leaves only leakage |
| TRIM[4:0] | static CMOS in | trim code at VDD levels, code 16 is mid-scale |

The SPICE order of the top is `pa60 rfin rfout vdd vss iref en trim4 trim3 trim2 trim1 trim0`. With EN low the DAC's gate line is pulled to VDD and IREF is clamped to VSS, and the buffer output, and with it both bases, is pulled to VSS.

## Contents

| path | content |
|---|---|
| `xschem/` | leaf cells as xschem schematics with symbols |
| `spice/` | the lumped line model, `pa60_core` (the RF path) and the top `pa60` |
| `benches/` | ngspice decks with their shared surroundings (`pa60_pins.spice`), and the P1dB, model and trim commands |
| `pa60/` | the behavioural model, the production trim procedure, and the measurement code of the command benches (tone power, compression, driven runs and their secant steady state) |
| `layout/` | Magic scripts of the drawn blocks and of the feed test cell, the npn13G2 PCell script, the EXTBlock step, the finger merge of extracted netlists and the count of DRC markers |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the model, the trim procedure and the measurement code, the planted faults, the review cases and the crossing corners |
| `doc/` | the datasheet, the design review table, the design notes, and the plots of the main curves and of the layouts with their scripts |
