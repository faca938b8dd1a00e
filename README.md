# freight-vibration-rectifier

An active full-wave rectifier IP for IHP SG13G2 that harvests a piezoelectric transducer on a freight-wagon bearing into a storage capacitor of 1.2 to 3.3 V, which is also its own supply. A cross-coupled sg13_hv bridge converts the negative half-wave, and one sg13_hv PMOS series switch with bulk switching replaces the output diode. A continuous-time common-gate comparator closes the switch while the rectified node is above storage and opens it at a designed turn-off threshold, just before the current would reverse. The threshold is +13 mV in slow mode, where the switch runs in bursts, and +5 mV in fast mode, where it stays closed through most of the conduction and bursts in its tail. A beta-multiplier reference on rhigh biases the comparator at a slow (20 to 200 Hz) or fast (200 Hz to 2 kHz) level chosen by the `mode` pin. With the `shorting` pin high, a short switch and its control short the transducer at the end of each conduction (switch-only mode), which doubles the output of the same transducer at V_P = 1.5 V_S. Every device is sg13_hv because storage reaches 3.3 V. Every starved node of the comparator and the switch driver carries a MIM capacitor, because the kit's MOS model has no voltage limiting and a Newton iteration on a node that carries nA through a few fF would otherwise run away.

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

The results table below is the rectifier configuration's `spec/values.csv` of the clean-clone `.ci/run` of 57fcd66 (recorded in `doc/data/values.csv`), simulated on the extracted netlists of all six drawn blocks (bridge, series switch, comparator, bias reference, short switch and short control, see Layout) with `shorting` low, except the passive bridge, a separate test cell that stays a schematic. `.ci/run` leaves the report in `build/signoff/rectifier/` (`spec/table.md`, `spec/values.csv`, whose last column says which netlist each figure came from, and each bench's `post.log` and `run.log`). Every row of the locked limits is met at every corner that it names, the behavioural model's agreement included. That run is also the last sign-off run: every configuration ended in SIGNOFF PASS (CI time below). The figures in parentheses are those of the clean-clone `.ci/run` of 05174f4, on the four blocks of the plain rectifier before the switch-only blocks; that run's own parentheses, the former circuit before the margin work of the design notes (Margins), are in the margin table below and in the datasheet. The items in `signoff/pending` are the project's own budgets and margin targets not yet met, the design review findings not yet repaired, the unchecked storage sweep, the detector threshold under mismatch, not yet measured, the storage guard of the architecture, not yet built, and CI within its 120 minutes on a machine about half as fast as the one of the run of 57fcd66, not yet run there, and they are still open.

The switch-only blocks, the bias reference's `ibias_short` source, the comparator's short interlock and the bridge's straps for the short's return were added after 05174f4, and 57fcd66 made the short control a third smaller (Switch-only mode below). The clean-clone `.ci/run` of 57fcd66 ran every locked row on the extractions of all six blocks with `shorting` low, and every row of every configuration passed. Its rectifier `spec/values.csv` (recorded in `doc/data/values.csv` by `make record`) gives, at tt, ss_cold and ff_hot: `efficiency_slow` 97.83, 97.94 and 97.27 %, `efficiency_fast` 98.55, 98.23 and 98.59 % with reverse charge 0.20, 0.17 and 0.23 %, the cold start to 1.2 V in 8.45, 9.55 and 8.53 ms with the comparator switching at 8.49, 9.68 and 8.57 ms, the stretch cold start in 13.66, 13.18 and 13.21 ms, the quiescent current 46.7 nA slow and 0.362 uA fast at tt, the bias start-up 0 ms at each corner, the passive bridge 0.42 % from its formula, a mean fast-mode threshold of 4.99 mV over the 30 offset samples with 3 sigma about it from -3.62 to +3.60 mV, and the model 0.043 points from the transistors at tt. Every one meets its row. The `model` bench gave 97.87, 98.10 and 97.60 % in slow mode and 98.68, 98.38 and 98.74 % in fast mode. The clean-clone `.ci/run` of 0bf2ea2, with the former short control, gave the same figures to within 0.08 ms for the cold starts and 0.02 points for the efficiencies, 46.9 nA of slow quiescent current and 0.053 points for the model (the figures that `doc/data/values.csv` held before).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Efficiency, slow mode, 100 Hz, typical (function_typical) | at least 70 % | 97.83 % (97.85) |  |  |
| Efficiency, slow mode, 100 Hz | at least 70 % | 97.83 % (97.85) | 97.94 % (97.96) | 97.27 % (97.32) |
| Efficiency, fast mode, 1 kHz | at least 65 % | 98.55 % (98.56) | 98.23 % (98.23) | 98.59 % (98.59) |
| Reverse charge, fast mode | at most 3 % | 0.20 % (0.20) | 0.17 % (0.17) | 0.23 % (0.23) |
| Comparator offset, 3 sigma about the mean, 30 samples | within 8 mV | -3.62 mV to +3.60 mV (-3.35 to +2.88) |  |  |
| Comparator turn-off threshold, fast mode, mean of 30 samples | 5 mV designed | 4.99 mV (4.77) |  |  |
| Cold start to 1.2 V, V_P 2.5 V | at most 100 ms | 8.45 ms (8.50) | 9.55 ms (9.57) | 8.53 ms (8.48) |
| Cold start, comparator switching, V_P 2.5 V | at most 100 ms | 8.49 ms (8.55) | 9.68 ms (9.70) | 8.57 ms (8.52) |
| Cold start to 1.2 V, V_P 2.0 V (stretch) | at most 100 ms | 13.66 ms (13.66) | 13.18 ms (13.18) | 13.21 ms (13.21) |
| Cold start, comparator switching, V_P 2.0 V (stretch) | at most 100 ms | 13.72 ms (13.72) | 13.22 ms (13.23) | 13.25 ms (13.26) |
| Quiescent current, slow mode, 2.0 V | at most 150 nA | 46.7 nA: vout 13.1, vdd 33.6 (45.9) |  |  |
| Quiescent current, fast mode, 2.0 V | at most 1.2 uA | 0.362 uA: vout 211.7 nA, vdd 150.0 nA (0.360) |  |  |
| Passive bridge against the formula | at most 10 % | 0.42 %, drops 423 mV and 888 mV at 2.75 uA (0.42) |  |  |
| Bias start-up after 10 ms and 1 s ramps | at most 1 ms | 0 ms at 9.6 nA (0 ms) | 0 ms at 5.1 nA (0 ms) | 0 ms at 18.1 nA (0 ms) |
| Model against transistors, slow mode, 100 Hz | at most 3 points | 0.043 points, model 97.87 %, transistors 97.83 % (0.035) |  |  |
| Model efficiency, slow mode, 100 Hz (project row) | at least 70 % | 97.87 % (97.88) | 98.10 % (98.11) | 97.60 % (97.60) |
| Model efficiency, fast mode, 1 kHz (project row) | at least 65 % | 98.68 % (98.69) | 98.38 % (98.38) | 98.74 % (98.74) |

The model rows come from the `model` bench of the run of 57fcd66. At each corner it measures the switch and bridge drops, both thresholds and delays, the vdd charge of a burst, the quiescent draw of both pins, the fast-mode closed-state draw and the comparator's input noise on the extracted blocks, and runs the behavioural model `rectifier/model.py` on them. The closed-state draw comes from a deck that closes the switch from 150 mV above storage and then holds vrect at the switch's drop at the mean current that the model gives the closed switch (6.9 mV at tt), inside the hysteresis band, as in conduction. At tt the bench also runs the slow-mode transistor deck, so that `model_agreement` compares the two in one run. There one efficiency point of the model took 0.34 s of CPU in slow mode and 0.12 s in fast mode, against 1,299 s for the transistor deck on one thread beside the other runs. The datasheet `doc/datasheet.rst` gives every row at every corner from the recorded run, the model's sweeps and checks, the band edges, the mismatch seeds at ss_cold and the cold-start and offset curves.

The model against the transistors at each corner's own point (the run of 05174f4) and at the band edges (`make band-edges` at 05174f4), V_P 1.5 times storage:

| Corner | Mode, frequency | Transistors | Model | Model less transistors | Transistors, former circuit |
|---|---|---|---|---|---|
| tt | slow, 20 Hz | 94.94 % | 95.37 % | +0.43 | 92.66 % |
| tt | slow, 100 Hz | 97.85 % | 97.88 % | +0.04 | 97.34 % |
| tt | slow, 200 Hz | 98.23 % | 98.07 % | -0.16 | 97.86 % |
| tt | fast, 200 Hz | 95.60 % | 96.25 % | +0.65 | 93.47 % |
| tt | fast, 1 kHz | 98.56 % | 98.69 % | +0.13 | 97.94 % |
| tt | fast, 2 kHz | 98.52 % | 98.55 % | +0.03 | 97.63 % |
| ss_cold | slow, 20 Hz | 95.46 % | 96.07 % | +0.60 | 93.80 % |
| ss_cold | slow, 100 Hz | 97.96 % | 98.11 % | +0.15 | 97.50 % |
| ss_cold | slow, 200 Hz | 98.24 % | 98.10 % | -0.14 | 97.72 % |
| ss_cold | fast, 200 Hz | 96.43 % | 97.00 % | +0.58 | 95.25 % |
| ss_cold | fast, 1 kHz | 98.23 % | 98.38 % | +0.15 | 97.13 % |
| ss_cold | fast, 2 kHz | 97.37 % | 97.42 % | +0.04 | 95.69 % |
| ff_hot | slow, 20 Hz | 93.07 % | 94.16 % | +1.09 | 90.08 % |
| ff_hot | slow, 100 Hz | 97.32 % | 97.60 % | +0.28 | 96.53 % |
| ff_hot | slow, 200 Hz | 98.00 % | 98.04 % | +0.03 | 97.53 % |
| ff_hot | fast, 200 Hz | 94.76 % | 95.55 % | +0.79 | 92.25 % |
| ff_hot | fast, 1 kHz | 98.59 % | 98.74 % | +0.15 | 98.08 % |
| ff_hot | fast, 2 kHz | 98.85 % | 98.89 % | +0.05 | 98.18 % |

Every band-edge point gained on the former circuit, most at the lower edges: slow mode at 20 Hz by 1.7 to 3.0 points and fast mode at 200 Hz by 2.13, 1.18, 2.51 points at tt, ss_cold and ff_hot. The model still reads high at the lower edges, by 0.43, 0.60 and 1.09 points at 20 Hz and by 0.65, 0.58, 0.79 points in fast mode at 200 Hz, within 0.16 points at the upper edges and within 0.28 points at each corner's own points. The design notes (behavioural model) split the former gap, which lay in the power path between the terminals and vout and in the longer delays at the slow slews of the band edges; that split was not repeated on the present circuit.

The efficiency benches also print the figures that the design budgets watch; the table below holds them from the clean-clone `.ci/run` of 05174f4, on the four blocks, with the former circuit's in parentheses (not tabled again for the six blocks). The turn-on delay runs from the designed threshold (scaled with absolute temperature) to the switch gate crossing half of storage, as a median over the bursts of the window. The slow-mode turn-off runs the same way from its designed threshold, because slow mode opens the switch before the current reverses by design. The fast-mode turn-off runs from the drop's fall through zero, where the switch current would reverse, so a negative figure means the switch opens before the reversal, and openings that reclose before any reversal are bursts and are counted apart. The drop at each opening less the scaled designed threshold shows where the comparator really trips. A timed figure with no edge to time fails its bench. The vdd charge of a burst is the vdd charge less the steady draw with the switch open and closed, where the closed draw is read only away from both edges of a closure. Slow-mode closures, and the fast-mode closures at ff_hot, are too short to read a closed draw, so their extra draw counts in the burst charge. Figures of the former circuit (5a93f70) are in parentheses.

| Figure | Budget | slow, tt | slow, ss_cold | slow, ff_hot | fast, tt | fast, ss_cold | fast, ff_hot |
|---|---|---|---|---|---|---|---|
| Bursts a second | at most 20,000 (10,000 slow at ff_hot) | 6,400 (5,000) | 3,800 (2,600) | 9,800 (8,000) | 16,000 (4,000) | 4,000 (2,000) | 24,000 (4,000) |
| vdd charge a burst | at most 2.5 pC per volt of storage | 4.09 pC (8.1) | 1.48 pC (3.1) | 13.55 pC (22.8) | 3.58 pC (6.9) | 1.47 pC (3.1) | 14.67 pC (17.4) |
| vdd charge a burst per volt of storage | at most 2.5 pC/V | 2.04 | 1.24 | 4.11 | 1.79 | 1.23 | 4.45 |
| vdd draw, switch open | | 32.9 nA (56.6) | 17.3 nA (29.6) | 62.3 nA (107.9) | 149.0 nA (216.3) | 77.9 nA (112.5) | 281.9 nA (412.9) |
| vdd draw, switch closed | | | | | 382 nA (532) | 78 nA (112) | (1,032) |
| Turn-on delay, median | 10 us slow, 1 us fast | 18.1 us (23.2) | 29.4 us (41.5) | 10.9 us (14.4) | 2.93 us (3.58) | 5.92 us (4.09) | 2.05 us (2.60) |
| Turn-off delay, median (slow from the designed threshold, fast from the zero crossing) | 50 us slow, 5 us fast | 9.66 us (20.5) | 28.8 us (58.4) | 6.12 us (10.7) | -29.7 us (-17.7) | +0.00 us (+3.30) | -12.3 us (-21.3) |
| Drop at opening less the scaled designed threshold | | -11.17 mV | -8.31 mV | -13.19 mV | -2.59 mV | -3.89 mV | -3.78 mV |
| Fast-mode openings that reclose before the current reverses, in the window | | | | | 141 of 160 (21 of 40) | 20 of 40 (0 of 20) | 221 of 240 (21 of 40) |
| vrect less storage at closure | | 44 mV (47) | 47 mV (59) | 43 mV (44) | 43 mV (44) | 48 mV (57) | 43 mV (43) |
| Peak switch current | at most 3 mA | 1.36 mA (0.93) | 0.53 mA (0.40) | 2.37 mA (1.62) | 1.33 mA (0.86) | 0.54 mA (0.39) | 2.43 mA (1.56) |
| Peak v(inp, inn) | 3.3 V rating | 2.06 V | 1.25 V | 3.36 V (3.37) | 2.05 V | 1.25 V | 3.36 V (3.37) |
| Well above the higher terminal | | 298 mV | 423 mV | 188 mV | 297 mV | 422 mV | 188 mV |
| Well below the higher terminal | | 88 mV | 65 mV | 68 mV | 89 mV | 66 mV | 68 mV |
| Reverse charge | | 0.16 % (0.18) | 0.13 % (0.15) | 0.19 % (0.23) | 0.20 % (0.30) | 0.17 % (0.27) | 0.23 % (0.35) |

The designed 5 mV fast-mode threshold opens the switch in the tail of each conduction, where the drop falls below it, and the switch then bursts until the current ends (141 reclosing openings in the window at tt and 221 at ff_hot). Those bursts cost little each, and fast mode gains 0.5 to 1.1 points at every corner. At ss_cold the last opening falls on the current's zero crossing.

### Margin targets

The project's own margin targets, beyond the specification's rows, each with the run that gives it. A target that is not met is listed in `signoff/pending` with its best figure, and the design notes (Margins) record the attempts.

| Target | Aim | Before (former circuit) | Now | Run | Status |
|---|---|---|---|---|---|
| Efficiency, slow mode, 100 Hz, every corner | at least 97.5 % | 97.34, 97.50, 96.53 % (5a93f70) | 97.85, 97.96, 97.32 % | clean-clone `.ci/run` of 05174f4 | missed at ff_hot (`slow_efficiency_margin`) |
| Efficiency, fast mode, 1 kHz, every corner | at least 98 % | 97.94, 97.13, 98.08 % (5a93f70) | 98.56, 98.23, 98.59 % | same | met |
| Efficiency at the band edges, every corner | at least 95 % | 90.08 % worst (slow, 20 Hz, ff_hot; f33e61a) | slow 20 Hz 94.94, 95.46, 93.07 %; slow 200 Hz 98.23, 98.24, 98.00 %; fast 200 Hz 95.60, 96.43, 94.76 %; fast 2 kHz 98.52, 97.37, 98.85 % | `make band-edges` at 05174f4 | missed at slow 20 Hz ff_hot, fast 200 Hz ff_hot, slow 20 Hz tt (`band_edges`) |
| Efficiency, fast mode, at every crossing | at least 95 % | 95.16 % at ff, 1.2 V, 85 C (design review R19) | 98.23, 96.61, 97.88, 98.95 % at slow_cold, fast_hot_low, ss_best_passives and ff_worst_passives | `signoff sim` of `efficiency_fast` at the four crossings at 05174f4 | met |
| vdd charge a burst, both modes | at most 2.5 pC per volt of storage | 6.9 pC/V (slow, ff_hot; 5a93f70) | 2.04, 1.24, 4.11 pC/V slow and 1.79, 1.23, 4.45 pC/V fast | clean-clone `.ci/run` of 05174f4 | missed at ff_hot (`burst_budget`) |
| Slow-mode turn-on delay, median | at most 10 us | 23.2, 41.5, 14.4 us (5a93f70) | 18.1, 29.4, 10.9 us | same | missed (`comparator_delays`) |
| Fast-mode turn-off from the zero crossing, median and worst of 30 seeds at ss_cold | at most 2 us late | not measured | median of the seeds -22.0 us at 1 kHz and +0.78 us at 2 kHz; worst seed +4.07 us and +7.33 us late (seed 22, threshold 0.24 mV) | `make reverse-mismatch` at 05174f4 | median met, worst missed (`fast_turn_off_mismatch`) |
| Reverse charge, fast mode, worst of 30 seeds at ss_cold, 1 and 2 kHz | at most 1 % | 1.62 % and 2.11 % (a6f376a) | 0.29 % at 1 kHz and 0.71 % at 2 kHz | same | met |
| Quiescent at 2.0 V, tt | at most 50 nA slow, 0.4 uA fast | 72.7 nA, 0.575 uA (5a93f70) | 45.9 nA, 0.360 uA | clean-clone `.ci/run` of 05174f4 | met |
| Offset, 3 sigma about the designed threshold, 30 samples at tt | within 5 mV | -3.58 to +3.20 mV (5a93f70) | -3.35 to +2.88 mV about 5 mV (mean 4.77 mV) | same | met |
| Model against transistors at every band-edge point | within 0.5 points | up to 1.36 points (fast, 200 Hz, ff_hot; f33e61a) | over 0.5 points at slow mode at 20 Hz at ff_hot, +1.09 points; fast mode at 200 Hz at ff_hot, +0.79 points; fast mode at 200 Hz at tt, +0.65 points; slow mode at 20 Hz at ss_cold, +0.60 points; fast mode at 200 Hz at ss_cold, +0.58 points; within 0.16 points at the upper edges | `make band-edges` at 05174f4 | missed (`model_band_edges`) |
| Slow-mode bench at ff_hot | at most 25 minutes alone and 10,000 bursts a second | 19.7 minutes alone, 8,000 a second | 58.1 minutes beside the band-edge and mismatch runs, 9,800 a second | clean-clone `.ci/run` of 05174f4 | bursts met; not timed alone, and over 25 minutes beside other runs (`burst_budget`) |

Of what the margin work had to keep, every specification row holds at every corner, all 30 offset samples of the sign-off run finished, and no run of the sign-off run, the band edges, the mismatch seeds or the fast-mode crossings stopped on "timestep too small". The 300-seed offset run and the other crossing benches were not run again on the present circuit (`former_circuit_runs` in `signoff/pending`), and `.ci/run` took 67.5 minutes with the band-edge and mismatch runs beside it, over its 30-minute aim.

The comparator's own bench (`make comparator-timing` at 05174f4, on the extracted comparator, bias and switch driver alone) gives thresholds of 4.79, 2.51 and 4.98 mV in fast mode, turn-on delays of 1.80, 2.42 and 1.48 us fast and 13.5, 17.2 and 11.1 us slow, and a burst charge of 4.1, 1.5 and 8.9 pC fast and 6.3, 1.5 and 13.2 pC slow at tt, ss_cold and ff_hot. The slow turn-on delays and the burst charge at ff_hot miss their budgets (`comparator_delays` and `burst_budget` in `signoff/pending`).

The offset row's 30 samples at tt give a mean threshold of 4.77 mV, so 3 sigma about the designed 5 mV spans -3.35 to +2.88 mV. `make reverse-mismatch` at 05174f4 (recorded in `doc/data/reverse_mismatch.csv`) reads each seed's threshold from the offset deck with the cells in the rectifier's order and runs `efficiency_fast` on the same seed at 1 and 2 kHz at ss_cold. Seeds 1 to 5 timed out on the loaded machine in that run and were run again by `signoff sim --samples 5` of the same bench, which draws the same seeds. The 30 thresholds have a mean of 2.54 mV and sigma 1.06 mV, from 0.24 to 4.87 mV, so none lies below zero (mean 0.69 mV, five below zero before). The reverse charge reaches 0.29 % at 1 kHz and 0.71 % at 2 kHz (means 0.16 % and 0.14 %; 1.62 % and 2.11 % before), and the efficiency lies between 98.12 and 98.29 % at 1 kHz. Timed from the zero crossing, the median turn-off over the seeds is -22.0 us at 1 kHz and +0.78 us at 2 kHz, and the latest seed (seed 22, whose threshold is 0.24 mV) opens 4.07 and 7.33 us late. signoff's seed N draws each device's mismatch in netlist order, so the offset row's seed N, in a deck that instantiates the reference first, is not the comparator of seed N in an efficiency deck. The 300 seeds at tt (`make offset-mismatch`) and the 30 at ss_cold and ff_hot (`make offset-corners`) were not run again on the present circuit.

### CI time

The clean-clone `.ci/run` of 78f5a99, which added the macro's configuration, ran the same circuit and gave every figure of `spec/values.csv` of the rectifier's run to the same digits, and every configuration ended in SIGNOFF PASS. In that run, with the macro's and the four blocks' configurations beside it, `efficiency_slow` at ff_hot finished 59.1 minutes after the rectifier's run began, the `model` bench at tt, which signoff started 17.3 minutes in, finished after 58.9 minutes, and the whole `.ci/run` took 61.9 minutes.

The clean-clone `.ci/run` of d9a21e7, which added the switch-only benches, was stopped after 115 minutes with `efficiency_slow` at ss_cold still running, and CI's own run of d4041b6 did not end within its 120 minutes. The long transient decks now run on ngspice's KLU solver, which gives the same figures and took `efficiency_slow` at ss_cold to 25 minutes (design notes, Simulation time). The clean-clone `.ci/run` of 0bf2ea2, alone on the machine for all but its first six minutes (one ngspice run at nice 19 beside it), with an empty HOME, took 72.9 minutes of wall time on 8 cores and 434 CPU minutes. pytest, `make layout` and `make lef` passed, the six block configurations and the macro's ended in SIGNOFF PASS (the macro's switch-only run at ss_cold, on Sparse, took 59 minutes), and every row of the rectifier's configuration passed: `efficiency_slow` at ff_hot, the longest run, finished 60.0 minutes after the rectifier's run began and `switch_only_slow` at tt, started 32 minutes in, took 27 minutes. The detector fault was caught, but the mode-leg fault's build failed, because two fault builds at once removed each other's files in the kit's PCell loader (design notes, Macro, Two fault builds at once), so the rectifier's configuration ended in SIGNOFF FAIL and the run exited 2. 4670a75 repairs the loader; on a clean clone of it, in `make layout` and `signoff run signoff/rectifier.toml --only faults`, both planted faults' builds (make layout-short_control and make layout-comparator) ran at the same time and passed; that run was stopped before the faults' runs ended. The clean-clone `.ci/run` of a91fca9, the circuit of 0bf2ea2 with the repaired loader, ran with an empty HOME, alone until `efficiency_slow` at ff_hot was stopped (in its last 35 minutes, the faults' runs, trial runs of the design notes ran beside it, the longer two at nice 19), on a machine (8 cores, AMD EPYC at 2.0 GHz) that ran the same decks about half as fast: beside the other runs `efficiency_fast` took 20, 6 and 32 minutes at tt, ss_cold and ff_hot (9.8, 3.1 and 14.5 in the run of 0bf2ea2) and `efficiency_slow` 92 minutes at tt and 60 at ss_cold (39.8 and 24.9). `efficiency_slow` at ff_hot reached its 120-minute limit and was stopped, so that row and its two companions (`function_typical` is read at tt and passed; `efficiency_slow_stretch` was not measured at ff_hot) left the rectifier's configuration in SIGNOFF FAIL, and the run exited 2 after 152.3 minutes of wall time and 856 CPU minutes. pytest (125 cases), `make layout` and `make lef` passed, the six block configurations and the macro's ended in SIGNOFF PASS (the macro's after 97.5 minutes), both of the rectifier's planted faults were caught, and every row figure in the rectifier's and the macro's `spec/values.csv` equals that of the run of 0bf2ea2 to the digit. CI's own run of d941680, the same circuit, did not end within its 120 minutes either: the macro's configuration ended in SIGNOFF PASS after 6554 s of its spec, and the rectifier's was stopped. 00689f8 ends the cold-start decks 40 and 20 ms after storage passes 1.2 V and starts `switch_only_slow` earlier (design notes, Simulation time, Cold-start decks ran past their figures). The clean-clone `.ci/run` of 00689f8, alone on the machine (8 cores, AMD EPYC at 2.6 GHz) with an empty HOME, exited 0 after 74.2 minutes of wall time and 402 CPU minutes (GNU time: 24,042 s user and 100 s system). pytest (125 cases), `make layout` and `make lef` passed, and all eight configurations ended in SIGNOFF PASS: the six blocks', the macro's (its switch-only run at ss_cold, on Sparse, took 56.6 minutes) and the rectifier's, with 21 of 21 spec items in 3635 s and both planted faults caught in 769 s after them. `efficiency_slow` finished 44.8, 29.2 and 60.5 minutes after the rectifier's run began at tt, ss_cold and ff_hot, `efficiency_fast` 11.2, 3.6 and 17.0 minutes, and `switch_only_slow` at tt, started 17.0 minutes in, took 32.3 minutes. Every row figure of the rectifier's and the macro's `spec/values.csv` (57 and 9 rows) equals that of the run of 0bf2ea2 to the digit, the cold-start figures of the shortened decks included. These are CI's minutes on a machine as fast as that one; on the machine of the run of a91fca9 the slow deck at ff_hot of that circuit alone needed more than CI's 120 minutes (`switch_only_ci` in `signoff/pending`; design notes, Simulation time, The slow deck on a slower machine).

57fcd66 made the short control a third smaller, since its idle devices took 42 % of the CPU of every deck, and moved the macro's switch-only deck to KLU (design notes, Switch-only mode, Idle short control). The clean-clone `.ci/run` of 57fcd66, alone on the machine (8 cores, AMD EPYC at 2.6 GHz) with an empty HOME, exited 0 after 43.9 minutes of wall time and 230.6 CPU minutes (GNU time: 13,768 s user and 69 s system), against 74.2 and 402 for 00689f8. pytest (125 cases), `make layout` and `make lef` passed, and all eight configurations ended in SIGNOFF PASS: the macro's with 4 of 4 spec items in 1,229 s (4,125 s in the run of 00689f8), and the rectifier's with 21 of 21 spec items in 2,143 s (3,635 s) and both planted faults caught in 440 s (769 s). Counted from the start of the rectifier's run, `efficiency_slow` finished after 26.8, 17.7 and 35.6 minutes at tt, ss_cold and ff_hot (44.8, 29.2 and 60.5), `efficiency_fast` after 8.1, 2.4 and 12.3 minutes (11.2, 3.6 and 17.0), the `model` bench at tt after 33.0 minutes, and `switch_only_slow` at tt, started 12.3 minutes in, took 17.3 minutes (32.3). The clean-clone `.ci/run` of 47b5ec3, which changes only documents and the datasheet's table generator, ran the same way, alone with an empty HOME: it exited 0 after 47.6 minutes and 248 CPU minutes (14,802 s user and 78 s system), every configuration ended in SIGNOFF PASS, every row figure of the rectifier's and the macro's `spec/values.csv` equals that of 57fcd66 to the digit, and `efficiency_slow` at ff_hot took 38.7 minutes, so the same work took 8 % longer in the second run. On the machine of the run of a91fca9, which ran the same decks 2.0 to 2.4 times as slowly, these minutes scale to about 90 to 115, within CI's 120 but with little to spare at the upper end, and no run there shows it (`switch_only_ci` in `signoff/pending`).

Bench run times in the run of 05174f4, read from the file times of each run's folder and counted from the start of the rectifier's run (07:21:51), at the slowest corner: `efficiency_slow` finished after 58.1 minutes (ff_hot), `model` after 56.1 minutes (tt, where it runs the slow-mode transistor deck as well), `cold_start` after 15.9 minutes and `cold_start_low` after 21.9 minutes, and `efficiency_fast` after 13.4 minutes (ff_hot). The whole `.ci/run` took 67.5 minutes of wall time on 8 cores, with `make band-edges` and `make reverse-mismatch` of the same commit beside it (from the start at nice 19, and the band-edge runs at normal priority from 07:58), so these minutes are longer than on an idle machine. The burst rate roughly doubled at tt against the former circuit and the CPU time of a slow-mode run grows with it, so the CI time is over its 30-minute aim (`burst_budget` in `signoff/pending`). The `minutes` of `efficiency_slow` and `model` in `signoff/rectifier.toml` are now 120 and of `efficiency_fast` 20.

Every deck saves only the vectors that its measurement reads. Peak resident memory of one run of each long bench at its slowest corner, read by GNU time around `signoff sim` on the former circuit, before (8ec2a41, every node saved) and after (f921845), with the minutes of the same runs, each made beside four to eight other runs, so the minutes compare only roughly (not measured again on the present circuit):

| Bench | Corner | Before | After |
|---|---|---|---|
| `efficiency_slow` | ff_hot | 4,003 MB, 44.4 minutes | 601 MB, 40.5 minutes |
| `model` | tt | 2,879 MB, 33.0 minutes | 492 MB, 40.1 minutes |
| `cold_start` | ff_hot | 1,231 MB, 8.2 minutes | 116 MB, 7.0 minutes |
| `cold_start_low` | ff_hot | 1,125 MB, 7.4 minutes | 116 MB, 6.3 minutes |
| `efficiency_fast` | tt | 280 MB, 2.8 minutes | 116 MB, 2.8 minutes |

The band-edge runs at 05174f4 took 72.7, 83.1 and 88.6 CPU minutes for the 750 ms runs at 20 Hz at tt, ss_cold and ff_hot (60 to 74 before) and 48.80, 40.81, 64.22 CPU minutes for the runs at fast 200 Hz, and peaked at 366 MB (`doc/datasheet.rst`, Band edges).

## Switch-only mode

With the `shorting` pin high, the IP shorts the transducer's terminals for a few microseconds at the end of every conduction, so the transducer capacitance C_P restarts each half-cycle from zero instead of from the other storage level (Design and Implementation of Energy Harvesting Circuits for Medical Devices, 4.2.2). The same transducer then delivers 2 C_P f V_S (2 V_P - V_S) against 4 C_P f V_S (V_P - V_S) for the plain bridge, twice as much at V_P = 1.5 V_S, with no part outside the IP. The efficiency of the specification (storage power over terminal power) falls towards 80 %, because each short dissipates 1/2 C_P V_S^2. With `shorting` low the IP is the specification's rectifier, and every locked row is run that way.

```
  inp o---+----------------> bridge (as above)
  inn o---|--+-------------> bridge
          |  |
       +--+--+--------+  short  +-----------------+<--- vrect, vout, cmp (series switch)
       | short_switch +<--------+ short_control   +<--- ready, ibias_short (bias reference)
       +------+-------+    |    +--------+--------+
              |            +--> comparator (holds cmp low)
             vss                         ^
                              shorting o-+
```

Two blocks make the mode. The short switch (`cells/short_switch.spice`) has one 560 um sg13_hv NMOS leg from each terminal to `vss`. Its gate is clamped by two diode-connected copies of the leg in series behind 100 kohm of rhigh, so the short is held near 32 mA at tt and ff_hot, and at ss_cold, where the clamp lies above storage, the legs are fully on at 16 mA (design review R24). The short control (`cells/short_control.spice`) arms on a closure of the series switch, detects the end of conduction when `vrect` falls 46 mV (n Ut ln 4 at tt) below `vout`, and then holds `short` high for a timed 2.9 to 4.3 us (t_short of `switch_only_fast` and `short_time` of the block's own row, clean-clone `.ci/run` of 57fcd66) while the legs empty C_P: the short holds itself until the timer clears the arming latch. Its timer discharges a capacitor with a copy of the bias current, which rises with storage over the corners as the swing to the trip does. `short` never rises while `cmp` is high, and the comparator holds `cmp` low while `short` is high, so the series switch and the short are never closed together. `short` pulses only while `ready` and `shorting` are high. The control's `full` input, which holds the short closed in either mode, is tied low in the macro until a storage guard drives it. The bias reference feeds the control from `ibias_short`, which is switched off while `shorting` is low, so the plain mode's quiescent draw does not change. The quiescent bench, no input, with `shorting` high and low (`signoff sim signoff/rectifier.toml quiescent` on the extractions of 57fcd66 at each corner, the deck as it is and a scratch copy of it with `shorting` tied to storage) shows what the detector and its bias add:

| Corner | Slow, `shorting` low | Slow, high | Added | Fast, `shorting` low | Fast, high | Added |
|---|---|---|---|---|---|---|
| tt | 46.73 nA | 51.60 nA | 4.86 nA | 0.3617 uA | 0.3764 uA | 14.6 nA |
| ss_cold | 24.44 nA | 27.01 nA | 2.57 nA | 0.1874 uA | 0.1951 uA | 7.7 nA |
| ff_hot | 92.97 nA | 102.11 nA | 9.14 nA | 0.6909 uA | 0.7183 uA | 27.4 nA |

Every added draw lies within the architecture's 10 nA slow and 50 nA fast, at ff_hot in slow mode with 0.86 nA to spare.

**Condition of use (design review R23).** With `shorting` high and a light load, storage climbs towards 2 V_P, because every half-cycle delivers C_P (2 V_P - V_S). Until a storage guard exists, the system must hold storage within 3.3 V whenever `shorting` is high (a shunt regulator on storage, or a load that draws at least the harvested power), or keep `shorting` low while storage is near 3.3 V. In the plain mode storage charges towards V_P, so the same holds above V_P = 3.3 V.

Both modes side by side at 1 kHz, fast mode, V_P 1.5 times storage, on the extracted blocks, from the `post.log` of each run of `efficiency_fast` (`shorting` low) and `switch_only_fast` (`shorting` high) in the clean-clone `.ci/run` of 57fcd66 (`doc/data/modes.csv`). The plain mode's ratio is its output over the ideal full bridge's at the corner's storage. t_short is the median width of the short, the residual the largest |v(inp, inn)| at the end of a short as a share of storage, and the detector's delay runs from `vrect` falling through the designed threshold (scaled with absolute temperature) to the short's rise.

| Corner | Mode | Output | Over the ideal full bridge | Efficiency | Reverse charge | Bursts a second | t_short | Residual | Peak short current | Detector delay |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | plain | 156.4 uW | 0.978 | 98.55 % | 0.196 % | 16,000 | | | | |
| tt | switch-only | 302.6 uW | 1.893 | 80.85 % | 0.078 % | 16,000 | 2.86 us | 0.033 % | 30.8 mA | 21.4 us |
| ss_cold | plain | 57.2 uW | 0.994 | 98.23 % | 0.167 % | 4,000 | | | | |
| ss_cold | switch-only | 107.9 uW | 1.875 | 81.33 % | 0.069 % | 4,000 | 4.25 us | 0.107 % | 14.9 mA | 28.2 us |
| ff_hot | plain | 429.8 uW | 0.987 | 98.59 % | 0.225 % | 24,000 | | | | |
| ff_hot | switch-only | 832.7 uW | 1.913 | 80.60 % | 0.089 % | 24,000 | 3.50 us | 0.264 % | 29.6 mA | 21.3 us |

Every switch-only figure there meets its project row: the ratio at least 1.8, the efficiency at least 75 %, the reverse charge at most 1 %, the peak short current at most 40 mA and the residual at most 5 % (`switch_only_short_residual`, which holds the one-shot to the 5 % it must reach). The far terminal falls at most -0.18 V below `vss` at the first instant of a short, and no short overlapped a closure. The clean-clone `.ci/run` of 0bf2ea2, with the former short control, gave ratios of 1.888, 1.868 and 1.911 and t_short of 3.16, 4.37 and 3.85 us.

Slow mode at 100 Hz, V_P 1.5 times storage, 70 ms with five cycles measured after two: the sign-off run takes it at tt (`switch_only_ratio_slow` and `switch_only_efficiency_slow`), and `make switch-only-corners` at every corner (`doc/data/switch_only_corners.csv`, `make switch-only-corners` of 57fcd66; tt gave the same figures in the clean-clone `.ci/run` of 57fcd66):

| Corner | Output | Over the ideal full bridge | Efficiency | Reverse charge | Bursts a second | t_short | Residual | Peak short current | Detector delay |
|---|---|---|---|---|---|---|---|---|---|
| tt | 29.62 uW | 1.852 | 79.23 % | 0.092 % | 11,400 | 2.88 us | 0.077 % | 31.0 mA | 129 us |
| ss_cold | 10.82 uW | 1.879 | 80.08 % | 0.073 % | 6,400 | 4.28 us | 0.002 % | 15.1 mA | 158 us |
| ff_hot | 81.19 uW | 1.864 | 78.62 % | 0.102 % | 17,400 | 3.64 us | 0.285 % | 30.0 mA | 121 us |

At every corner the ratio and the efficiency meet the limits that CI holds at tt. In slow mode the detector fires 121 to 158 us after `vrect` crosses its threshold, against 20 to 30 us in fast mode, because the terminal falls ten times more slowly.

![one short at tt](doc/short_waveform.png)


## Layout

Every block of the rectifier is drawn on the kit's SG13_dev PCells by its own KLayout script under `layout/`, and each has its own sign-off configuration of kind analog with the three corners of the locked limits. That run checks zero errors in the kit's KLayout DRC deck, an LVS match by Magic and Netgen, a capacitance-only extraction, and one row on the block alone. Magic writes every finger of an array as a device of its own, which doubled the time of a whole-rectifier transient, so `layout/fingers.py` merges the fingers of each device back into one multi-finger device, and these merged netlists are simulated everywhere. signoff checks each of them against the schematic and against the wiring capacitance that Magic finds. The GDS, the extraction and the merged netlists are built by `make layout` and never committed.

| Block | Area | Wiring | Matching and straps | Row on the block alone | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| comparator | 19,875 um2 | 986 fF | input pair as two 10 um fingers a side in four wells (vrect, vout, vout, vrect) with dummies; the 57 sink and hysteresis units and the six diode units in one 3 by 19 common-centroid array with dummy rows; the 15 reference units in a 3 by 5 array; a vss shield beside `sense`; the eleven MIM capacitors over the routing channel; the short interlock at the row ends | fast-mode turn-off threshold, fed by the bias block with the switch driver as load | 0 to 7.5 mV | 4.80 mV | 2.52 mV | 5.00 mV |
| series_switch | 1,473 um2 | 169 fF | 30 fingers of 10 um in the switched well with its three selectors and an ntap strip, a ptap guard ring, Metal1 and Metal2 on every stripe and 4.6 um Metal3 buses, the driver row and its four capacitors beside it | on-resistance at 3 mA | at most 100 ohm | 23.4 ohm | 52.6 ohm | 14.1 ohm |
| bridge | 5,094 um2 | 830 fF | four arrays of 10 um fingers (32 in each NMOS, 64 in each PMOS), each in a tap ring, 3 um Metal2 buses, and for the short's return Metal2 to Metal4 on every lower stripe, Metal2 to Metal5 over 6 um of vss bus and 10 um Metal4 and Metal5 plates on the inp and inn buses; gates cross-coupled on Metal3 | drop at 3 mA with vrect at storage | at most 600 mV | 51.0 mV | 99.8 mV | 34.2 mV |
| bias | 16,748 um2 | 1,015 fF | 36 rhigh segments side by side with a dummy at each end, the mirror units interleaved around their diodes, the switched `ibias_short` source at the row ends | start-up after 10 ms and 1 s ramps | at most 1 ms | 0 ms (9.6 nA) | 0 ms (5.1 nA) | 0 ms (18.1 nA) |
| short_switch | 2,020 um2 | 607 fF | both legs as one array of 112 fingers of 10 um with stripes in the order inp, vss, inn, vss, so the return through the other leg turns inside the array; the two clamp devices and the gate resistor beside it; a ptap guard ring; inp on a Metal3 plate, inn on a Metal4 plate and vss on a Metal2 bus along the bottom edge | peak short current, 20 nF from storage, with the bridge as the return path | at most 40 mA | 32.0 mA | 16.1 mA | 31.7 mA |
| short_control | 5,346 um2 | 524 fF | the detector's two PMOS in their own wells; the 21 sink units of 2 by 20 um in a 7 by 3 array with dummy rows; the logic in three NMOS and three PMOS rows around a routing channel; the 17 MIM capacitors over the channel; all eleven ports on the top edge | width of the short after one closure, fast mode, fed by the bias block | at most 5 us | 2.93 us | 4.24 us | 3.51 us |

Each row comes from the block's own configuration in the clean-clone `.ci/run` of 57fcd66; the five blocks other than the short control gave the same figures in that of 0bf2ea2, and the former short control 7,365 um2, 752 fF and 3.23, 4.35 and 3.07 us. The six blocks come to 50,557 um2, of which the short switch and the short control take 7,366 um2. The switch and bridge rows split the 300 ohm that the budget allows the two together at ss_cold: a third to the switch and two thirds to the bridge. At tt the two together come to 40 ohm, within their 100 ohm budget there. Straps are sized at 1 mA per um of metal width for the 3 mA peak. That figure is assumed, because the kit's current-density table was not found in a readable document here.

![comparator](doc/comparator_layout.png)
![series switch](doc/series_switch_layout.png)
![bridge](doc/bridge_layout.png)
![bias reference](doc/bias_layout.png)
![short switch](doc/short_switch_layout.png)
![short control](doc/short_control_layout.png)

The plots are drawn by `layout/plot.py` (`make plots`).

Five faults are planted by the sign-off runs, each as a patch on a copy of the tree. The clean-clone `.ci/run` of 57fcd66 caught all five: the series switch's, the bridge's and the macro's (on_resistance 181.2 ohm at ss_cold; LVS 5 nets against 4; LVS 76 nets against 75), the mode-leg fault (`quiescent_slow` 319.5 nA at tt) and the detector's, whose copy never shorts and gives a switch-only ratio of 0.978, 0.994 and 0.987 at tt, ss_cold and ff_hot (faults 2 of 2 of the rectifier's configuration in 440 s). The clean-clone `.ci/run` of 0bf2ea2, with the former short control, caught the same four but the mode-leg fault, with the same ratios for the detector's copy. The mode-leg fault's build failed in that run, because the detector fault's build loaded the kit's PCell library at the same moment; `signoff run signoff/rectifier.toml --only faults` on a clean clone of 4670a75, which repairs that, ran both planted faults' builds (make layout-short_control and make layout-comparator) at the same time, and both passed. In the clean-clone `.ci/run` of a91fca9 both faults were caught (faults 2 of 2 passed, 1,496 s): the detector's copy gave a switch-only ratio of 0.978, 0.994 and 0.987 at tt, ss_cold and ff_hot, and the mode-leg copy failed `quiescent_slow` at 319.6 nA. In the rectifier configuration the fast-mode reference leg of the comparator is switched by the inverted mode signal, in the schematic and the layout alike, so LVS still matches and `quiescent_slow` must fail. In the series switch's configuration the main switch is entered as 80 um in eight fingers instead of 300 um in thirty, in the schematic and the layout alike, so LVS still matches and `on_resistance` must fail (181.2 ohm at ss_cold). The patch also moves the behavioural model's switch resistance: with the former 200 um switch and a fault of five fingers, the `model` bench at ss_cold on a patched copy gave 307.7 ohm against 79.6 ohm and a fast-mode model efficiency of 94.86 % against 97.42 % (`signoff sim` of that bench, not run again with the present switch). In the bridge's configuration one via of the cross-coupling is left out of the layout, so LVS must fail. In the macro's configuration the Metal4 strap that carries `ibias` from the comparator towards the bias reference is left out, so LVS must fail. In the rectifier configuration the end-of-conduction detector's two devices swap their sources, in the schematic and the layout alike, so the detector fires only when `vrect` rises above `vout`, no short follows a conduction, and `switch_only_ratio_fast` must fail.

## Macro

The rectifier is delivered as one macro, the cell `rectifier`, which a chip team places and wires like any hard block. `layout/rectifier.py` reads the GDS of the six blocks that their own scripts wrote, places them as subcells and joins every net between them with explicit straps. The blocks' own port labels are dropped in the copies, so only the straps join them.

![rectifier macro](doc/rectifier_layout.png)

The macro measures 212.95 by 271.35 um (57,763 um2, `rectifier.area_um2` of `signoff run signoff/macro.toml` in the clean-clone `.ci/run` of 57fcd66; 64,667 um2 with the former short control and 43,780 um2 before the switch-only blocks). The short switch lies on the bottom edge, and its plates there are the transducer pins. The bridge sits in a ptap guard ring above it, the short control in the lower left corner beside it, and the series switch above the bridge's right half, so `vrect` runs 15 um wide on Metal4 from the bridge's bus straight up to the switch's. The comparator lies above them, and the bias reference is turned over on top, its ports facing the comparator's. The short's return (up to 20 mA through the bridge's lower NMOS) runs on drops of Metal2, Metal4 and Metal5, 7 um wide on each, from the ends of the bridge's terminal plates down to the short switch's plates beside it, and on Metal5 over the short switch from its vss bus to the bridge's vss plates and guard ring. The conduction path is strapped at 1 mA per um of metal width for the 3 mA peak, and the short's path at 1 mA per um, counted over the layers, for its 20 to 40 mA peaks. The comparator senses `vrect` and `vout` at the left ends of the switch's own busses (Kelvin), away from the power straps, and every signal and supply between the blocks runs on a band of Metal5 tracks over the comparator's top row, reached by Metal4 risers. The comparator, bias reference and short control take `vss` on one line along the bottom and left edges that joins the short switch's vss bus at its left end, which the short's current does not cross, and the series switch takes it from the bridge's guard ring.

The pins, as `make lef` wrote them (from the layout of 57fcd66):

| Pin | Direction | Metal | Edge | Position (um from the lower left corner) | Width |
|---|---|---|---|---|---|
| `inp` | inout | Metal3 | bottom | x 93.55 to 187.41 | 93.86 um |
| `inn` | inout | Metal4 | bottom | x 93.55 to 187.41 | 93.86 um |
| `vss` | inout (ground) | Metal5 | bottom | x 92.25 to 188.63 | 96.38 um |
| `vout` | inout | Metal4 | right | y 75.23 to 79.83 | 4.6 um |
| `vdd` | inout (power) | Metal5 | right | y 172.72 to 173.72 | 1.0 um |
| `mode` | input | Metal5 | right | y 178.12 to 178.52 | 0.4 um |
| `shorting` | input | Metal5 | right | y 178.92 to 179.32 | 0.4 um |

`inp`, `inn` and `vss` lie one over the other along the bottom edge, and each carries the short's peak of up to 40 mA as well as the 3 mA conduction peak, so each needs at least 40 um of metal up to the pads. `vout` carries the 3 mA peak and needs at least 3 um up to the storage capacitor. `vout` and `vdd` stay separate pins, and both are tied to storage outside the macro. The LEF abstract (`build/lef/rectifier.lef`, written by `make lef` with Magic's `lef write -hide -nomaster` from the macro's GDS, and never committed) has these pins and one obstruction on each metal layer from Metal1 to TopMetal1 over the rest, so only TopMetal2 can cross the macro, and it must carry no switching net over the comparator, whose starved nodes lie under its middle. `cells/rectifier.v` is the port-only Verilog module for the chip's netlist, with the subcircuit's ports in their order.

What the macro needs around it: `vss` is also the substrate, so it must be the chip's substrate ground. During a cold start the bridge's terminals fall a diode drop below `vss`, and during a short the far terminal falls up to 0.18 V below it, and their body diodes inject into the substrate. The guard rings inside the macro collect that current near the bridge and the short switch, and the chip should place no n-well or substrate-sensitive circuit next to the bottom edge between x = 86 and 213 um, or give such a circuit a guard ring of its own. The bias reference's and the short control's n-wells reach the left edge, so a neighbouring n-well on another net needs the kit's well spacing (about 2.3 um with nBuLay) from that edge.

`signoff/macro.toml` holds the macro as one cell of kind analog: DRC in the kit's KLayout deck, LVS by Magic and Netgen against `cells/rectifier.spice` with the six blocks' subcircuits, a capacitance-only extraction of the whole, flat, with its fingers merged by `layout/fingers.py`, the `lef` check of the abstract, the strap fault, and two rows on the macro alone at every corner: fast-mode efficiency at 1 kHz with `shorting` low, at least 65 %, and the switch-only mode's output at 1 kHz over the ideal full bridge's, at least 1.8. Each row has its own deck (`benches/macro_efficiency_fast.sp`, `benches/macro_switch_only_fast.sp`), because the extraction is flat (`xswitch_gate` and `xshort_level`, not `xdut.xswitch.gate`) and the schematic top level must not stand beside it (design review R21). Its `spec/values.csv` names the netlist `layout`, the macro's own extraction, where the block run names `configured`.

The macro's configuration ended in SIGNOFF PASS in the clean-clone `.ci/run` of 57fcd66, with its strap fault caught (LVS finds 76 nets against 75). Its rows beside the same benches on the six blocks' extractions in the rectifier's configuration of that run (`make record-macro`):

| Row, fast mode, 1 kHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| efficiency, `shorting` low, macro | 98.5475 % | 98.2247 % | 98.5820 % |
| efficiency, `shorting` low, six blocks | 98.5504 % | 98.2258 % | 98.5855 % |
| switch-only output over the ideal full bridge, macro | 1.8927 | 1.8752 | 1.9101 |
| switch-only output over the ideal full bridge, six blocks | 1.8926 | 1.8746 | 1.9130 |
| t_short, macro | 2.64 us | 4.00 us | 3.22 us |
| t_short, six blocks | 2.86 us | 4.25 us | 3.50 us |
| residual at the end of a short, macro (at most 5 %) | 0.079 % | 0.093 % | 0.687 % |

| Net | Blocks' own extractions | Macro's extraction | Added by the macro |
|---|---|---|---|
| `vrect` | 408.2 fF | 480.2 fF | +72.0 fF |
| `vout` | 97.5 fF | 160.1 fF | +62.6 fF |
| `cmp` | 17.0 fF | 103.1 fF | +86.1 fF |
| `ibias` | 117.1 fF | 150.0 fF | +32.9 fF |
| `gate` (`xswitch_gate`) | 44.2 fF | 44.5 fF | +0.2 fF |

`cmp` now runs from the comparator to the short control in the lower left corner, so the macro adds 86 fF to it, about 0.28 pC of vdd charge a burst at 3.3 V against the 14.7 pC that a fast-mode burst draws at ff_hot. In the run of d9a21e7 the macro's shorts ended early (1.96, 3.14 and 2.24 us) and at ff_hot the terminals were still 9.7 % of storage apart at the end of a short (ratio 1.828): `ibias_short`, the gate of the timer's sink, ran on the Metal5 band next to `short` and was kicked up at each short's rise. Its track now lies 2 um further up (design notes, Macro), and `switch_only_short_residual` holds the residual in the macro's rows as in the rectifier's. The macro's switch-only deck ran on ngspice's Sparse solver while the short control had a fire gate, on which it stopped once with KLU; the smaller short control has none, and the deck runs on KLU (design notes, Switch-only mode, Idle short control).


## Commands

| Command | What it does |
|---|---|
| `make efficiency` | Runs the slow-mode efficiency bench at the typical corner and prints its figures (41 minutes for the same deck in the `model` bench of the sign-off run of 05174f4, beside other runs). |
| `make check` | Runs everything CI runs: the pytest suite, `make layout`, `make lef`, `signoff run` on every configuration in `signoff/` (the rectifier's, with the macro's and the blocks' beside it), and prints `signoff/pending`. This is the test command. |
| `make layout` | Draws every block and then the macro into `build/layout/`, extracts it with Magic into `build/extracted/` and merges its fingers into `build/merged/`, the netlists that are simulated (about 20 seconds). |
| `make lef` | Writes the macro's LEF abstract into `build/lef/` from its GDS with Magic (`layout/lef.tcl`, a few seconds), and stops with an error if a port has no label or a PIN is missing. |
| `make plots` | Redraws the layout plots in `doc/` from `build/layout/`. |
| `make comparator-timing` | Runs the comparator's threshold, delay and burst-charge bench at tt, ss_cold and ff_hot (about 2 minutes on 3 cores). |
| `make offset-mismatch` | Runs the offset bench on 300 mismatch seeds at tt (about 6 minutes on 8 cores for the former circuit). |
| `make offset-corners` | Runs the offset bench's 30 seeds at ss_cold and ff_hot. |
| `make switch-only-corners` | Runs the slow switch-only bench (100 Hz, 70 ms) at tt, ss_cold and ff_hot on the extracted netlists, which CI runs at tt alone (with KLU 16.8, 8.9 and 24.3 minutes at tt, ss_cold and ff_hot, beside up to six other runs on 8 cores, at 57fcd66). |
| `make sweep` | Runs the behavioural model over V_P, frequency and storage at each corner in both modes, from the recorded model parameters, and writes `doc/data/sweep.csv` and the datasheet's efficiency plots (about 2 minutes on one core). |
| `make sweep-check` | Runs the model and the transistor efficiency decks side by side at sweep points away from each corner's own point (about 25 minutes on 3 cores). |
| `make band-edges` | Runs slow mode at 20 and 200 Hz and fast mode at 200 Hz and 2 kHz at every corner on the extracted netlists, the model beside each transistor run, with each run's CPU time and peak memory, and prints them as a table (at 05174f4 2.8 hours on 6 cores beside the clean-clone `.ci/run` and the mismatch runs; its twelve transistor runs took 497 CPU minutes, the 750 ms runs at 20 Hz 73 to 89 each). |
| `make reverse-mismatch` | Runs `efficiency_fast` at 1 kHz and at 2 kHz on 30 mismatch seeds at ss_cold, with each seed's threshold from the offset deck with its cells in the rectifier's order, and prints one seed a line (at 05174f4 two hours on 6 cores beside the clean-clone `.ci/run` and the band-edge runs, at low priority until 08:30, and 15 minutes more for the five seeds that timed out). |
| `make threshold-causes` | Runs the offset deck nominally at each corner and with one of temperature, process and supply moved from tt at a time, with the reference as drawn and forced to 10 and 37 nA (about 5 minutes). |
| `make record`, `make record-offset`, `make record-sweep-check`, `make record-band-edges`, `make record-reverse-mismatch`, `make record-threshold-causes`, `make record-macro`, `make record-switch-only-corners` | Copy a finished sign-off run or the make target of the same name into `doc/data`, each under the run name given as `RUN_NAME="..."`. |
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
| Magic 8.3 with the PDK's `ihp-sg13g2.magicrc` | the macro's LEF abstract (`make lef`) |
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |

`.ci/run` installs the Python packages and `make`, checks that ngspice, Magic and signoff are present, and runs `make check`, which draws and extracts the blocks before `signoff run`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | one block a file, as SPICE subcircuits, and the top level `rectifier` with its port-only Verilog for a chip's netlist |
| `benches/` | plain ngspice testbenches, one a row group |
| `rectifier/` | the efficiency, reverse-charge, burst, delay, diode-drop and start-up measurements, the behavioural model, its command benches, its sweep, the wiring that the macro adds to its blocks and the recorder of datasheet data |
| `layout/` | one KLayout script a drawn block and one for the macro, the kit loader they share, the finger merge of the extracted netlists, the Magic script of the LEF abstract and the plot script |
| `signoff/` | the sign-off configurations (the rectifier, the macro and one a drawn block), the locked limits and the list of open items |
| `tests/` | pytest cases, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `characterisation/` | the configurations of the comparator's block bench, the sweep check, the band edges, the mismatch runs at ss_cold and the threshold-cause runs, all outside CI |
| `crossings/` | the configuration and script of the crossing runs, outside CI |
| `doc/` | the datasheet with its plots and recorded data (`doc/data`), the design review, the design notes and the crossing results |
