# freight-vibration-rectifier

An active full-wave rectifier IP for IHP SG13G2 that harvests a piezoelectric transducer on a freight-wagon bearing into a storage capacitor of 1.2 to 3.3 V, which is also its own supply. A cross-coupled sg13_hv bridge converts the negative half-wave, and one sg13_hv PMOS series switch with bulk switching replaces the output diode. A continuous-time common-gate comparator closes the switch while the rectified node is above storage and opens it at a designed turn-off threshold, just before the current would reverse. The threshold is +13 mV in slow mode, where the switch runs in bursts, and +2.5 mV in fast mode, where it stays closed through most of the conduction. A beta-multiplier reference on rhigh biases the comparator at a slow (20 to 200 Hz) or fast (200 Hz to 2 kHz) level chosen by the `mode` pin. Every device is sg13_hv because storage reaches 3.3 V. Every starved node of the comparator and the switch driver carries a MIM capacitor, because the kit's MOS model has no voltage limiting and a Newton iteration on a node that carries nA through a few fF would otherwise run away.

```
                +----------+  vrect   +-------------------+   vout
  inp o---------+          +----------+ series_switch     +---------o vout (storage)
                |  bridge  |          | bulk switch,      |
  inn o---------+          |          | gate driver       |
                +----+-----+          +---------+---------+
                     |                          ^ cmp
                    vss           +-------------+-------+       +-------------+
                                  | comparator          | ibias | bias        |
  mode o------------------------->+ (vrect against vout)+<------+ reference   +<--o vdd (storage)
                                  |                     | ready |             |
                                  +---------------------+       +-------------+
```

## Results

Every figure below is simulated on the extracted netlists of all four drawn blocks (bridge, series switch, comparator and bias reference, see Layout), except the passive bridge, a separate test cell that stays a schematic. The rows come from the `signoff run signoff/rectifier.toml` that `.ci/run` made in a fresh clone of 5a93f70, whose report is left in `build/signoff/rectifier/` (`spec/table.md`, `spec/values.csv`, whose last column says which netlist each figure came from, and each bench's `post.log` and `run.log`). Every transistor figure of that run, the budget figures below included, equals to the digits tabled that of the earlier clean-clone runs of 763ced1 and 9f88bad on the same netlists; the turn-off figures are new, and the model's fast-mode figures moved with the closed-state deck of its bench (below). The rectifier configuration ended in SIGNOFF PASS, with every row of the locked limits met at every corner that they name, the behavioural model's agreement included, and so did the four block configurations. The items in `signoff/pending` are the project's own budgets, the design review findings not yet repaired, the unchecked storage sweep and the macro not yet drawn, and they are still open. The schematic figures in parentheses come from the same command on the schematics with estimated wire loads, before the blocks were drawn.

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Efficiency, slow mode, 100 Hz, typical (function_typical) | at least 70 % | extracted | 97.34 % (97.39) | | |
| Efficiency, slow mode, 100 Hz | at least 70 % | extracted | 97.34 % (97.39) | 97.50 % (97.55) | 96.53 % (96.52) |
| Efficiency, fast mode, 1 kHz | at least 65 % | extracted | 97.94 % (97.95) | 97.13 % (97.16) | 98.08 % (98.08) |
| Reverse charge, fast mode | at most 3 % | extracted | 0.30 % (0.30) | 0.27 % (0.24) | 0.35 % (0.35) |
| Comparator offset, 3 sigma about the mean, 30 samples | within 8 mV | extracted | -3.58 mV to +3.20 mV (-3.46 to +4.19) | | |
| Comparator turn-off threshold, fast mode, mean of 30 samples | 2.5 mV designed | extracted | 2.31 mV (2.87) | | |
| Cold start to 1.2 V, V_P 2.5 V | at most 100 ms | extracted | 8.46 ms (8.49) | 9.64 ms (9.61) | 8.52 ms (8.51) |
| Cold start, comparator switching, V_P 2.5 V | at most 100 ms | extracted | 8.51 ms (8.54) | 9.77 ms (9.76) | 8.57 ms (8.55) |
| Cold start to 1.2 V, V_P 2.0 V (stretch) | at most 100 ms | extracted | 13.67 ms (13.70) | 13.19 ms (13.21) | 13.24 ms (13.24) |
| Cold start, comparator switching, V_P 2.0 V (stretch) | at most 100 ms | extracted | 13.74 ms (13.77) | 13.31 ms (13.29) | 13.29 ms (13.28) |
| Quiescent current, slow mode, 2.0 V | at most 150 nA | extracted | 72.7 nA (vout 16.1, vdd 56.6) (72.7) | | |
| Quiescent current, fast mode, 2.0 V | at most 1.2 uA | extracted | 0.575 uA (vout 358.8 nA, vdd 216.3 nA) (0.575) | | |
| Passive bridge against the formula | at most 10 % | schematic test cell | 0.42 % (drops 423 mV and 888 mV at 2.75 uA) | | |
| Bias start-up after 10 ms and 1 s ramps | at most 1 ms | extracted | 0 ms (19.9 nA) | 0 ms (10.4 nA) | 0 ms (37.7 nA) |
| Model against transistors, slow mode, 100 Hz | at most 3 points | model, parameters from the extracted blocks | 0.005 points (model 97.34 %, transistors 97.34 %) | | |
| Model efficiency, slow mode, 100 Hz (project row) | at least 70 % | model, parameters from the extracted blocks | 97.34 % | 97.65 % | 96.60 % |
| Model efficiency, fast mode, 1 kHz (project row) | at least 65 % | model, parameters from the extracted blocks | 98.17 % | 97.42 % | 98.33 % |

No figure moved by more than a tenth of a point against the schematic, and the mean of the offset row's 30 samples moved by 0.56 mV (see `doc/design_notes.rst`, Layout).

The model rows come from the `model` bench of the same run. At each corner it measures the switch and bridge drops, both thresholds and delays, the vdd charge of a burst, the quiescent draw of both pins, the fast-mode closed-state draw and the comparator's input noise on the extracted blocks, and runs the behavioural model `rectifier/model.py` on them. The closed-state draw comes from a deck that closes the switch from 150 mV above storage and then holds vrect at the switch's drop at the mean current that the model gives the closed switch (8.1 mV at tt), inside the hysteresis band, as in conduction; until this run it was read at 150 mV, fully overdriven. At tt the bench also runs the slow-mode transistor deck, so that `model_agreement` compares the two in one run. There one efficiency point of the model took 0.78 s of CPU in slow mode and 0.086 s in fast mode, against 1,601 s for the transistor deck on one thread. The datasheet `doc/datasheet.rst` gives every row at every corner from the recorded run, the model's sweeps and checks, the band edges, the mismatch seeds at ss_cold, the threshold by condition and the cold-start and offset curves.

The model against the transistors at each corner's own point and at the band edges, V_P 1.5 times storage, before the closed-state deck (the model on the parameters recorded from the clean-clone run of 763ced1, as `doc/data/sweep.csv` held them at 8ec2a41) and after it (own points from the run of 5a93f70, band edges from `make band-edges` at f33e61a, whose transistor runs give the transistor column there):

| Corner | Mode, frequency | Transistors | Model before | Model after | After less transistors |
|---|---|---|---|---|---|
| tt | slow, 20 Hz | 92.66 % | 93.16 % | 93.16 % | +0.50 |
| tt | slow, 100 Hz | 97.34 % | 97.34 % | 97.34 % | +0.00 |
| tt | slow, 200 Hz | 97.86 % | 97.70 % | 97.70 % | -0.16 |
| tt | fast, 200 Hz | 93.47 % | 95.01 % | 94.71 % | +1.24 |
| tt | fast, 1 kHz | 97.94 % | 98.31 % | 98.17 % | +0.23 |
| tt | fast, 2 kHz | 97.63 % | 97.78 % | 97.70 % | +0.08 |
| ss_cold | slow, 20 Hz | 93.80 % | 94.38 % | 94.38 % | +0.58 |
| ss_cold | slow, 100 Hz | 97.50 % | 97.65 % | 97.65 % | +0.15 |
| ss_cold | slow, 200 Hz | 97.72 % | 97.65 % | 97.65 % | -0.07 |
| ss_cold | fast, 200 Hz | 95.25 % | 96.44 % | 96.44 % | +1.19 |
| ss_cold | fast, 1 kHz | 97.13 % | 97.42 % | 97.42 % | +0.29 |
| ss_cold | fast, 2 kHz | 95.69 % | 95.84 % | 95.84 % | +0.15 |
| ff_hot | slow, 20 Hz | 90.08 % | 91.00 % | 91.00 % | +0.92 |
| ff_hot | slow, 100 Hz | 96.53 % | 96.60 % | 96.60 % | +0.07 |
| ff_hot | slow, 200 Hz | 97.53 % | 97.40 % | 97.40 % | -0.14 |
| ff_hot | fast, 200 Hz | 92.25 % | 93.93 % | 93.62 % | +1.36 |
| ff_hot | fast, 1 kHz | 98.08 % | 98.45 % | 98.33 % | +0.25 |
| ff_hot | fast, 2 kHz | 98.18 % | 98.34 % | 98.28 % | +0.09 |

Slow mode is unchanged by the deck. In fast mode the model still reads high, most at 200 Hz, where the transistors lose 1.4 to 1.5 times the model's power between the terminals and vout while the vdd draw and the returned charge agree within 8 %; the design notes (behavioural model) give the split and the longer delays at the slow slews of the band edges. Ten further sweep points (`make sweep-check` at b92786f, before the deck) lie within 0.76 points.

The efficiency benches also print the figures that the design budgets watch, from the same run. The turn-on delay runs from the designed threshold (scaled with absolute temperature) to the switch gate crossing half of storage, as a median over the bursts of the window. The slow-mode turn-off runs the same way from its designed threshold, because slow mode opens the switch before the current reverses by design. The fast-mode turn-off runs from the drop's fall through zero, where the switch current would reverse, so a negative figure means the switch opens before the reversal; openings that reclose before any reversal are bursts and are counted apart. The drop at each opening less the scaled designed threshold shows where the comparator really trips. The fast-mode turn-off timed the old way, from the designed threshold, is printed beside the new figure for this run. A timed figure with no edge to time fails its bench. The vdd charge of a burst is the vdd charge less the steady draw with the switch open and closed, where the closed draw is read only away from both edges of a closure. Slow-mode closures are too short to read a closed draw, so their extra draw counts in the burst charge.

| Figure | Budget | slow, tt | slow, ss_cold | slow, ff_hot | fast, tt | fast, ss_cold | fast, ff_hot |
|---|---|---|---|---|---|---|---|
| Bursts a second | at most 20,000 | 5,000 | 2,600 | 8,000 | 4,000 | 2,000 | 4,000 |
| vdd charge a burst | at most 10 pC | 8.1 pC | 3.1 pC | 22.8 pC | 6.9 pC | 3.1 pC | 17.4 pC |
| vdd draw, switch open | | 56.6 nA | 29.6 nA | 107.9 nA | 216.3 nA | 112.5 nA | 412.9 nA |
| vdd draw, switch closed | | | | | 532 nA | 112 nA | 1,032 nA |
| Turn-on delay, median | 10 us slow, 1 us fast | 23.2 us | 41.5 us | 14.4 us | 3.58 us | 4.09 us | 2.60 us |
| Turn-off delay, median (slow from the designed threshold, fast from the zero crossing) | 50 us slow, 5 us fast | 20.5 us | 58.4 us | 10.7 us | -17.7 us | +3.30 us | -21.3 us |
| Fast-mode turn-off from the designed threshold, as timed before (this run only) | | | | | 3.56 us | 20.2 us | 7.64 us |
| Drop at opening less the scaled designed threshold | | -10.17 mV | -7.19 mV | -11.99 mV | +0.29 mV | -2.07 mV | +0.60 mV |
| Fast-mode openings that reclose before the current reverses, in the window | | | | | 21 of 40 | 0 of 20 | 21 of 40 |
| vrect less storage at closure | | 47 mV | 59 mV | 44 mV | 44 mV | 57 mV | 43 mV |
| Peak switch current | at most 3 mA | 0.93 mA | 0.40 mA | 1.62 mA | 0.86 mA | 0.39 mA | 1.56 mA |
| Peak v(inp, inn) | 3.3 V rating | 2.06 V | 1.26 V | 3.37 V | 2.06 V | 1.26 V | 3.37 V |
| Well above the higher terminal | | 273 mV | 412 mV | 171 mV | 271 mV | 411 mV | 170 mV |
| Well below the higher terminal | | 75 mV | 56 mV | 54 mV | 76 mV | 51 mV | 54 mV |
| Reverse charge | | 0.18 % | 0.15 % | 0.23 % | 0.30 % | 0.27 % | 0.35 % |

The comparator's own bench (`make comparator-timing`, on the extracted comparator, bias and switch driver alone) gives its thresholds, delays and burst charge at each corner. They are tabled in `doc/design_notes.rst`. Every turn-on delay, the slow turn-off at ss_cold and the burst charge at ff_hot miss their budgets (`comparator_delays` and `burst_budget` in `signoff/pending`).

The offset row's 30 seeds at ss_cold and ff_hot (`make offset-corners`) give a mean threshold of 0.64 mV and 2.01 mV, with 3 sigma about the designed 2.5 mV from -5.22 to +1.50 mV and from -3.85 to +2.88 mV. All 300 seeds at tt (`make offset-mismatch` at b92786f, recorded in `doc/data/offset_samples.csv`) finished, with a mean threshold of 2.46 mV and sigma 1.06 mV, so 3 sigma about the designed value spans -3.21 to +3.13 mV. signoff's seed N draws each device's mismatch in netlist order, and the offset deck instantiates the reference before the comparator, so its seed N is not the comparator of seed N in an efficiency deck. `make reverse-mismatch` (recorded in `doc/data/reverse_mismatch.csv`, a `signoff sim` of its bench at a6f376a) reads each seed's threshold from the offset deck with the cells in the rectifier's order and runs `efficiency_fast` on the same seed at 1 and 2 kHz at ss_cold: the 30 thresholds have a mean of 0.69 mV and sigma 1.00 mV, five lie below zero, and those five give the worst reverse charge, up to 1.62 % at 1 kHz and 2.11 % at 2 kHz (means 0.46 % and 1.06 %), within the 3 % limit. `make threshold-causes` (at 98e40c4, `doc/data/threshold_causes.csv`) puts the fall of the nominal threshold from 2.45 mV at tt to 0.82 mV at ss_cold at the 1.2 V supply in the ss corner and the cold, about half each (`doc/design_notes.rst`, Comparator).

Bench run times in that run, read from the file times of each run's folder and counted from the start of the rectifier's run, at the slowest corner: `efficiency_slow` finished after 36.4 minutes (ff_hot), `model` after 31.7 minutes (tt, where it runs the slow-mode transistor deck as well), `cold_start` after 10.6 minutes and `cold_start_low` after 15.2 minutes (ff_hot, the latter queued behind other runs), and `efficiency_fast` after 2.7 minutes. `.ci/run` in that clone took 41.7 minutes of wall time on 8 cores with nothing beside it, set by the slow-mode bench at ff_hot, over the 30-minute aim (`burst_budget` in `signoff/pending`). The `minutes` of `efficiency_slow` and `model` in `signoff/rectifier.toml` are 60.

Every deck saves only the vectors that its measurement reads. Peak resident memory of one run of each long bench at its slowest corner, read by GNU time around `signoff sim`, before (8ec2a41, every node saved) and after (f921845), with the minutes of the same runs, each made beside four to eight other runs, so the minutes compare only roughly:

| Bench | Corner | Before | After |
|---|---|---|---|
| `efficiency_slow` | ff_hot | 4,003 MB, 44.4 minutes | 601 MB, 40.5 minutes |
| `model` | tt | 2,879 MB, 33.0 minutes | 492 MB, 40.1 minutes |
| `cold_start` | ff_hot | 1,231 MB, 8.2 minutes | 116 MB, 7.0 minutes |
| `cold_start_low` | ff_hot | 1,125 MB, 7.4 minutes | 116 MB, 6.3 minutes |
| `efficiency_fast` | tt | 280 MB, 2.8 minutes | 116 MB, 2.8 minutes |

The band-edge runs at 20 Hz (750 ms of slow mode) took 60 to 74 CPU minutes each and peaked at 245 to 362 MB (`doc/datasheet.rst`, Band edges).

## Layout

Every block of the rectifier is drawn on the kit's SG13_dev PCells by its own KLayout script under `layout/`, and each has its own sign-off configuration of kind analog with the three corners of the locked limits. That run checks zero errors in the kit's KLayout DRC deck, an LVS match by Magic and Netgen, a capacitance-only extraction, and one row on the block alone. Magic writes every finger of an array as a device of its own, which doubled the time of a whole-rectifier transient, so `layout/fingers.py` merges the fingers of each device back into one multi-finger device, and these merged netlists are simulated everywhere. signoff checks each of them against the schematic and against the wiring capacitance that Magic finds. The GDS, the extraction and the merged netlists are built by `make layout` and never committed.

| Block | Area | Wiring | Matching and straps | Row on the block alone | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| comparator | 19,160 um2 | 1,014 fF | input pair as two 10 um fingers a side in four wells (vrect, vout, vout, vrect) with dummies; the 57 sink and hysteresis units and the five diode units in one 3 by 19 common-centroid array with dummy rows; the reference units in a 3 by 7 array; a vss shield beside `sense`; the eleven MIM capacitors over the routing channel | fast-mode turn-off threshold, fed by the bias block with the switch driver as load | 0 to 7.5 mV | 2.45 mV | 0.82 mV | 2.16 mV |
| series_switch | 1,473 um2 | 135 fF | 20 fingers of 10 um in the switched well with its three selectors and an ntap strip, a ptap guard ring, Metal1 and Metal2 on every stripe and 4.6 um Metal3 buses, the driver row and its four capacitors beside it | on-resistance at 3 mA | at most 100 ohm | 35.0 ohm | 78.0 ohm | 21.1 ohm |
| bridge | 5,094 um2 | 556 fF | four arrays of 10 um fingers (32 in each NMOS, 64 in each PMOS), each in a tap ring, Metal2 on every stripe and 3 um buses, gates cross-coupled on Metal3 | drop at 3 mA with vrect at storage | at most 600 mV | 51.0 mV | 99.8 mV | 34.2 mV |
| bias | 13,916 um2 | 840 fF | 26 rhigh segments side by side with a dummy at each end, the mirror units interleaved around their diodes | start-up after 10 ms and 1 s ramps | at most 1 ms | 0 ms (19.9 nA) | 0 ms (10.4 nA) | 0 ms (37.7 nA) |

The switch and bridge rows split the 300 ohm that the budget allows the two together at ss_cold: a third to the switch and two thirds to the bridge. At tt the two together come to 52 ohm, within their 100 ohm budget there. The bridge was drawn at twice its former width (320 um NMOS and 640 um PMOS devices, from 160 um and 320 um), which took its drop from 100.0, 180.0 and 68.1 mV to the figures above. The rectifier figures in the tables above and in the datasheet were simulated with the former bridge and have not been rerun since. Straps are sized at 1 mA per um of metal width for the 3 mA peak. That figure is assumed, because the kit's current-density table was not found in a readable document here.

![comparator](doc/comparator_layout.png)
![series switch](doc/series_switch_layout.png)
![bridge](doc/bridge_layout.png)
![bias reference](doc/bias_layout.png)

The plots are drawn by `layout/plot.py` (`make plots`).

Three faults are planted by the sign-off runs, each as a patch on a copy of the tree. In the rectifier configuration the fast-mode reference leg of the comparator is switched by the inverted mode signal, in the schematic and the layout alike, so LVS still matches and `quiescent_slow` must fail. In the series switch's configuration the main switch is entered with five fingers instead of twenty, in the schematic and the layout alike, so LVS still matches and `on_resistance` must fail. The same patch moves the behavioural model's switch resistance: the `model` bench at ss_cold on a patched copy gave 307.7 ohm against 79.6 ohm and a fast-mode model efficiency of 94.86 % against 97.42 % (`signoff sim` of that bench, against the clean-clone run above). In the bridge's configuration one via of the cross-coupling is left out of the layout, so LVS must fail.

## Commands

| Command | What it does |
|---|---|
| `make efficiency` | Runs the slow-mode efficiency bench at the typical corner and prints its figures (27 minutes for the same deck in the `model` bench of the sign-off run of 5a93f70). |
| `make check` | Runs everything CI runs: the pytest suite, `make layout`, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. This is the test command. |
| `make layout` | Draws every block into `build/layout/`, extracts it with Magic into `build/extracted/` and merges its fingers into `build/merged/`, the netlists that are simulated (about 20 seconds). |
| `make plots` | Redraws the layout plots in `doc/` from `build/layout/`. |
| `make comparator-timing` | Runs the comparator's threshold, delay and burst-charge bench at tt, ss_cold and ff_hot (about 2 minutes on 3 cores). |
| `make offset-mismatch` | Runs the offset bench on 300 mismatch seeds at tt (about 6 minutes on 8 cores). |
| `make offset-corners` | Runs the offset bench's 30 seeds at ss_cold and ff_hot. |
| `make sweep` | Runs the behavioural model over V_P, frequency and storage at each corner in both modes, from the recorded model parameters, and writes `doc/data/sweep.csv` and the datasheet's efficiency plots (about 2 minutes on one core). |
| `make sweep-check` | Runs the model and the transistor efficiency decks side by side at sweep points away from each corner's own point (about 25 minutes on 3 cores). |
| `make band-edges` | Runs slow mode at 20 and 200 Hz and fast mode at 200 Hz and 2 kHz at every corner on the extracted netlists, the model beside each transistor run, with each run's CPU time and peak memory, and prints them as a table (95 minutes on 5 cores beside other runs; its twelve transistor runs take 342 CPU minutes, the 750 ms runs at 20 Hz 60 to 74 each). |
| `make reverse-mismatch` | Runs `efficiency_fast` at 1 kHz and at 2 kHz on 30 mismatch seeds at ss_cold, with each seed's threshold from the offset deck with its cells in the rectifier's order, and prints one seed a line (56 minutes on 3 cores beside other runs). |
| `make threshold-causes` | Runs the offset deck nominally at each corner and with one of temperature, process and supply moved from tt at a time, with the reference as drawn and forced to 10 and 37 nA (about 5 minutes). |
| `make record`, `make record-offset`, `make record-sweep-check`, `make record-band-edges`, `make record-reverse-mismatch`, `make record-threshold-causes` | Copy a finished sign-off run or the make target of the same name into `doc/data`, each under the run name given as `RUN_NAME="..."`. |
| `make datasheet-plots` | Draws the datasheet's cold-start and offset plots and writes its generated tables (rows, model checks, band edges, mismatch seeds, threshold causes) from `doc/data`. |
| `make crossings` | Runs the shortest bench of each block at the crossings of the specification's ranges (`doc/crossings.rst`, about 4 minutes on 3 cores). |

None of the commands after `make plots` is part of CI. The simulations write their reports under `build/characterisation/` or `build/crossings/`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the OSDI models of the PDK | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models |
| Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`) | the efficiency measurement, the behavioural model, its sweep, the datasheet plots and their tests |
| KLayout's Python module (`klayout`, in `requirements.txt`) and the PDK's SG13_dev PCells | the layout scripts |
| Magic, Netgen and the PDK's KLayout DRC deck, as `signoff` runs them | DRC, LVS and extraction |
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |

`.ci/run` installs the Python packages and `make`, checks that ngspice and signoff are present, and runs `make check`, which draws and extracts the blocks before `signoff run`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one block a file, as SPICE subcircuits, and the top level `rectifier` |
| `benches/` | plain ngspice testbenches, one a row group |
| `rectifier/` | the efficiency, reverse-charge, burst, delay, diode-drop and start-up measurements, the behavioural model, its command benches, its sweep and the recorder of datasheet data |
| `layout/` | one KLayout script a drawn block, the kit loader they share, the finger merge of the extracted netlists and the plot script |
| `signoff/` | the sign-off configurations (the rectifier and one a drawn block), the locked limits and the list of open items |
| `tests/` | pytest cases, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `characterisation/` | the configurations of the comparator's block bench, the sweep check, the band edges, the mismatch runs at ss_cold and the threshold-cause runs, all outside CI |
| `crossings/` | the configuration and script of the crossing runs, outside CI |
| `doc/` | the datasheet with its plots and recorded data (`doc/data`), the design review, the design notes and the crossing results |
