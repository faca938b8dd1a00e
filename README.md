# freight-vibration-rectifier

An active full-wave rectifier IP for IHP SG13G2 that harvests a piezoelectric transducer on a freight-wagon bearing into a storage capacitor of 1.2 to 3.3 V, which is also its own supply. A cross-coupled sg13_hv bridge converts the negative half-wave, and one sg13_hv PMOS series switch with bulk switching replaces the output diode. A continuous-time common-gate comparator closes the switch while the rectified node is above storage and opens it at a designed turn-off threshold of +13 mV, just before the current would reverse. A beta-multiplier reference on rhigh biases the comparator at a slow (20 to 200 Hz) or fast (200 Hz to 2 kHz) level chosen by the `mode` pin. Every device is sg13_hv because storage reaches 3.3 V. Every starved node of the comparator and the switch driver carries a MIM capacitor, because the kit's MOS model has no voltage limiting and a Newton iteration on a node that carries nA through a few fF would otherwise run away.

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

Figures are from the schematic with estimated wire loads, since no block is drawn yet. All of them come from one run of `signoff run signoff/rectifier.toml` on the tree as committed, whose report is left in `build/signoff/rectifier/` (`spec/table.md` and each bench's `post.log` and `run.log`). That run ended in SIGNOFF OPEN with every transistor row met at every corner the locked limits name. Only SIGNOFF PASS is signed off, so this IP is not signed off: the model, the layout and the items in `signoff/pending` are still open.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Efficiency, slow mode, 100 Hz, typical (function_typical) | at least 70 % | 98.31 % | | |
| Efficiency, slow mode, 100 Hz | at least 70 % | 98.31 % | 98.38 % | 95.64 % |
| Efficiency, fast mode, 1 kHz | at least 65 % | 98.22 % | 97.31 % | 97.91 % |
| Reverse charge, fast mode | at most 3 % | 0.083 % | 0.052 % | 0.121 % |
| Comparator offset, 3 sigma about the mean, 30 samples | within 8 mV | -7.23 mV to +1.40 mV | | |
| Comparator turn-off threshold, mean of 30 samples | 13 mV designed | 10.09 mV | | |
| Cold start to 1.2 V, V_P 2.5 V | at most 100 ms | 8.47 ms | 9.06 ms | 8.49 ms |
| Cold start, comparator switching, V_P 2.5 V | at most 100 ms | 8.64 ms | 9.43 ms | 8.54 ms |
| Cold start to 1.2 V, V_P 2.0 V (stretch) | at most 100 ms | 13.58 ms | 13.23 ms | 13.20 ms |
| Cold start, comparator switching, V_P 2.0 V (stretch) | at most 100 ms | 13.63 ms | 13.80 ms | 13.28 ms |
| Quiescent current, slow mode, 2.0 V | at most 150 nA | 65.6 nA (vout 11.7, vdd 53.9) | | |
| Quiescent current, fast mode, 2.0 V | at most 1.2 uA | 0.199 uA (vout 93.9 nA, vdd 104.6 nA) | | |
| Passive bridge against the formula | at most 10 % | 0.42 % (drops 423 mV and 888 mV at 2.75 uA) | | |
| Bias start-up after 10 ms and 1 s ramps | at most 1 ms | 0 ms (19.9 nA) | 0 ms (10.4 nA) | 0 ms (37.7 nA) |
| Model against transistors | at most 3 points | model not built | | |

The efficiency benches also print the figures that the design budgets watch. They come from the same run.

| Figure | Budget | slow, tt | slow, ss_cold | slow, ff_hot | fast, tt | fast, ss_cold | fast, ff_hot |
|---|---|---|---|---|---|---|---|
| Toggles a second | at most 20,000 | 1,800 | 800 | 3,600 | 14,000 | 2,000 | 26,000 |
| Charge from vdd a toggle, quiescent draw included | at most 10 pC | 46.1 pC | 38.9 pC | 123.8 pC | 17.1 pC | 29.6 pC | 41.8 pC |
| vrect less storage at closure | | 70 mV | 84 mV | 87 mV | 86 mV | 117 mV | 108 mV |
| Peak switch current | at most 3 mA | 1.01 mA | 0.57 mA | 1.97 mA | 1.27 mA | 0.89 mA | 2.48 mA |
| Peak v(inp, inn) | 3.3 V rating | 2.07 V | 1.28 V | 3.39 V | 2.09 V | 1.33 V | 3.41 V |
| Reverse charge | | 0.36 % | 2.68 % | 0.17 % | 0.083 % | 0.052 % | 0.121 % |

The whole run took 17 minutes of wall time on 8 cores. The longest bench is the 150 ms slow-mode transient at ff_hot, which took 16 minutes; the 15 ms fast-mode transient took 10 minutes there.

## Commands

| Command | What it does |
|---|---|
| `make efficiency` | Runs the slow-mode efficiency bench at the typical corner and prints its figures (about 10 minutes). |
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
