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

Figures are from the schematic with estimated wire loads, since no block is drawn yet. The rows come from the `signoff run signoff/rectifier.toml` that `.ci/run` made in a fresh clone of the tree as committed, whose report is left in `build/signoff/rectifier/` (`spec/table.md` and each bench's `post.log` and `run.log`). That run ended in SIGNOFF OPEN with every transistor row met at every corner the locked limits name. Only SIGNOFF PASS is signed off, so this IP is not signed off: the model, the layout and the items in `signoff/pending` are still open.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Efficiency, slow mode, 100 Hz, typical (function_typical) | at least 70 % | 97.39 % | | |
| Efficiency, slow mode, 100 Hz | at least 70 % | 97.39 % | 97.55 % | 96.52 % |
| Efficiency, fast mode, 1 kHz | at least 65 % | 97.95 % | 97.16 % | 98.08 % |
| Reverse charge, fast mode | at most 3 % | 0.30 % | 0.24 % | 0.35 % |
| Comparator offset, 3 sigma about the mean, 30 samples | within 8 mV | -3.46 mV to +4.19 mV | | |
| Comparator turn-off threshold, fast mode, mean of 30 samples | 2.5 mV designed | 2.87 mV | | |
| Cold start to 1.2 V, V_P 2.5 V | at most 100 ms | 8.49 ms | 9.61 ms | 8.51 ms |
| Cold start, comparator switching, V_P 2.5 V | at most 100 ms | 8.54 ms | 9.76 ms | 8.55 ms |
| Cold start to 1.2 V, V_P 2.0 V (stretch) | at most 100 ms | 13.70 ms | 13.21 ms | 13.24 ms |
| Cold start, comparator switching, V_P 2.0 V (stretch) | at most 100 ms | 13.77 ms | 13.29 ms | 13.28 ms |
| Quiescent current, slow mode, 2.0 V | at most 150 nA | 72.7 nA (vout 16.1, vdd 56.6) | | |
| Quiescent current, fast mode, 2.0 V | at most 1.2 uA | 0.575 uA (vout 358.8 nA, vdd 216.3 nA) | | |
| Passive bridge against the formula | at most 10 % | 0.42 % (drops 423 mV and 888 mV at 2.75 uA) | | |
| Bias start-up after 10 ms and 1 s ramps | at most 1 ms | 0 ms (19.9 nA) | 0 ms (10.4 nA) | 0 ms (37.7 nA) |
| Model against transistors | at most 3 points | model not built | | |

The efficiency benches also print the figures that the design budgets watch, from the same run. Delays run from the designed threshold (scaled with absolute temperature) to the switch gate crossing half of storage, as medians over the bursts of the window. The vdd charge of a burst is the vdd charge less the steady draw with the switch open and closed. Slow-mode closures are too short to read a closed draw, so their extra draw counts in the burst charge.

| Figure | Budget | slow, tt | slow, ss_cold | slow, ff_hot | fast, tt | fast, ss_cold | fast, ff_hot |
|---|---|---|---|---|---|---|---|
| Bursts a second | at most 20,000 | 6,000 | 3,200 | 9,600 | 4,000 | 2,000 | 4,000 |
| vdd charge a burst | at most 10 pC | 7.5 pC | 3.0 pC | 20.1 pC | 4.5 pC | 1.1 pC | 11.6 pC |
| vdd draw, switch open | | 56.6 nA | 29.6 nA | 108.0 nA | 216.3 nA | 112.6 nA | 413.3 nA |
| vdd draw, switch closed | | | | | 556 nA | 122 nA | 1,083 nA |
| Turn-on delay, median | 10 us slow, 1 us fast | 17.2 us | 33.8 us | 10.7 us | 2.47 us | 3.39 us | 1.84 us |
| Turn-off delay, median | 50 us slow, 5 us fast | 15.4 us | 43.9 us | 7.5 us | 2.58 us | 16.8 us | 6.82 us |
| vrect less storage at closure | | 41 mV | 53 mV | 39 mV | 36 mV | 50 mV | 36 mV |
| Peak switch current | at most 3 mA | 0.80 mA | 0.35 mA | 1.40 mA | 0.71 mA | 0.34 mA | 1.30 mA |
| Peak v(inp, inn) | 3.3 V rating | 2.06 V | 1.25 V | 3.36 V | 2.05 V | 1.25 V | 3.36 V |
| Well above the higher terminal | | 258 mV | 441 mV | 152 mV | 256 mV | 441 mV | 151 mV |
| Well below the higher terminal | | 83 mV | 56 mV | 65 mV | 83 mV | 51 mV | 65 mV |
| Reverse charge | | 0.19 % | 0.15 % | 0.23 % | 0.30 % | 0.24 % | 0.35 % |

The comparator's own bench (`make comparator-timing`, on the comparator, bias and switch driver alone) gives its thresholds, delays and burst charge at each corner. They are tabled in `doc/design_notes.rst`. Every turn-on delay and the burst charge at ff_hot miss their budgets (`comparator_delays` and `burst_budget` in `signoff/pending`).

The offset row's 30 seeds at ss_cold and ff_hot (`make offset-corners`) give a mean threshold of 1.26 mV and 2.54 mV, with 3 sigma about the designed 2.5 mV from -5.09 to +2.62 mV and from -3.77 to +3.85 mV. Of 300 seeds at tt (`make offset-mismatch`) 298 finished, with a mean threshold of 2.44 mV and sigma 1.11 mV. Two stopped on a trip (`offset_samples` in `signoff/pending`).

Bench run times in that run, read from the file times of each run's folder, at the slowest corner: `efficiency_slow` 21.6 minutes (ff_hot), `cold_start` 4.9 minutes (ff_hot), `cold_start_low` 3.6 minutes (tt and ff_hot), `efficiency_fast` 1.6 minutes (tt and ff_hot), `quiescent` 0.8 minutes, `bias_start` 0.7 minutes, `offset` under 1 minute a sample. Each bench's `minutes` in `signoff/rectifier.toml` comes from an earlier timed run of the same netlists with other jobs on the machine (27.3 minutes for `efficiency_slow` at ff_hot), with margin. `.ci/run` in a fresh clone took 22 minutes of wall time on 8 cores, set by the slow-mode bench at ff_hot: its 150 ms took 740,000 time points, about 400 for each of its bursts beyond the one point a microsecond that the maximum step forces.

## Commands

| Command | What it does |
|---|---|
| `make efficiency` | Runs the slow-mode efficiency bench at the typical corner and prints its figures (about 15 minutes). |
| `make check` | Runs everything CI runs: the pytest suite, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. This is the test command. |
| `make comparator-timing` | Runs the comparator's threshold, delay and burst-charge bench at tt, ss_cold and ff_hot (about 2 minutes on 3 cores). |
| `make offset-mismatch` | Runs the offset bench on 300 mismatch seeds at tt (about 6 minutes on 8 cores). |
| `make offset-corners` | Runs the offset bench's 30 seeds at ss_cold and ff_hot. |
| `make crossings` | Runs the shortest bench of each block at the crossings of the specification's ranges (`doc/crossings.rst`, about 4 minutes on 3 cores). |

None of the last four is part of CI. Each writes its report under `build/characterisation/` or `build/crossings/`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the OSDI models of the PDK | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models |
| Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`) | the efficiency measurement and its tests |
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |

`.ci/run` installs the Python packages and `make`, checks that ngspice and signoff are present, and runs `make check`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one block a file, as SPICE subcircuits, and the top level `rectifier` |
| `benches/` | plain ngspice testbenches, one a row group |
| `rectifier/` | the efficiency, reverse-charge, burst, delay, diode-drop and start-up measurements |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | pytest cases, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `characterisation/` | the configuration of the comparator's block bench, run outside CI |
| `crossings/` | the configuration and script of the crossing runs, outside CI |
| `doc/` | the design review, the design notes and the crossing results |
