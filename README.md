# freight-vibration-rectifier

An active full-wave rectifier IP for IHP SG13G2 that harvests a piezoelectric transducer on a freight-wagon bearing into a storage capacitor of 1.2 to 3.3 V, which is also its own supply. A cross-coupled sg13_hv bridge converts the negative half-wave, and one sg13_hv PMOS series switch with bulk switching replaces the output diode. A continuous-time common-gate comparator closes the switch while the rectified node is above storage and opens it at a designed turn-off threshold of +13 mV, just before the current would reverse. A beta-multiplier reference on rhigh biases the comparator at a slow (20 to 200 Hz) or fast (200 Hz to 2 kHz) level chosen by the `mode` pin. Every device is sg13_hv because storage reaches 3.3 V.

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

Figures are from the schematic with estimated wire loads (no block is drawn yet). Each names the run that made it. The whole sign-off is `signoff run signoff/rectifier.toml`, and its report is in `build/signoff/rectifier/`.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Efficiency, slow mode, 100 Hz (function_typical) | at least 70 % | not measured, transient stops near 2 ms | tt | signoff run, efficiency_slow |
| Efficiency, slow mode, 100 Hz | at least 70 % | not measured, same stop | all | signoff run, efficiency_slow |
| Efficiency, fast mode, 1 kHz | at least 65 % | not measured, transient stops near 0.3 ms | all | signoff run, efficiency_fast |
| Reverse charge, fast mode | at most 3 % | not measured | all | signoff run, efficiency_fast |
| Comparator offset, 3 sigma, 30 samples | within 8 mV | not measured, 2 of 30 samples stop | tt | signoff run, offset |
| Comparator turn-off threshold, nominal sample | 13 mV designed | 12.58 mV (turn-on 28.21 mV) | tt | signoff sim offset --corner tt --samples 0 |
| Cold start to 1.2 V, V_P 2.5 V | at most 100 ms | not measured, transient stops near 4 ms | all | signoff run, cold_start |
| Quiescent current, slow mode, 2.0 V | at most 150 nA | 65.6 nA (vout 11.7, vdd 53.9) | tt | signoff run, quiescent |
| Quiescent current, fast mode, 2.0 V | at most 1.2 uA | 0.199 uA (vout 93.9 nA, vdd 104.6 nA) | tt | signoff run, quiescent |
| Passive bridge against the formula | at most 10 % | 0.42 % (drops 423 mV and 888 mV at 2.75 uA) | tt | signoff run, passive_bridge |
| Bias start-up after 10 ms and 1 s ramps | at most 1 ms | 0 ms (19.9, 10.4, 37.7 nA) | tt, ss_cold, ff_hot | signoff run, bias_start |
| Model against transistors | at most 3 points | model not built | tt | none |

The last `signoff run` ended in SIGNOFF OPEN: the rows that are not measured stand in `signoff/pending` with their reasons. Only SIGNOFF PASS is signed off, so this IP is not signed off. Every transient of the whole rectifier stops on "timestep too small" at the first comparator decisions, which the design notes describe with what was tried.

## Commands

| Command | What it does |
|---|---|
| `make efficiency` | Runs the slow-mode efficiency bench at the typical corner and prints its figures. |
| `make check` | Runs everything CI runs: the pytest suite, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. This is the test command. |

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
| `rectifier/` | the efficiency, reverse-charge, diode-drop and start-up measurements |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | pytest cases, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review and the design notes |
