Design review
=============

The plan was reviewed against the specification before circuit work, by hand calculation and reading only. The table holds each failing case that was shown, how the plan was changed, and the run that now covers it. Status says whether that run exists in this tree or waits for a later part (layout or behavioural model).

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - R1
     - serious
     - Passive bridge at tt, 2.0 V, V_P 4.0 V, 100 Hz. Taking the diode drop at the mean current while conducting puts 2 V_d 50 to 100 mV high, against a margin of 0.4 to 0.9 V, so the formula misses by 13 to 28 %.
     - 2 V_d is one lower and one upper diode, each read off the simulated waveform at its mean current over the whole window, which is half the bridge's mean output current. The diodes are sized so the margin stays above 0.5 V.
     - ``passive_bridge`` bench at tt prints both drops, their current and ``error_pct``. ``test_passive_bridge_formula_on_known_diodes`` and ``test_diode_drop_on_exponential_diode``. Covered.
   * - R2
     - serious
     - The locked configuration is of kind models, which has no DRC, LVS or extraction check, so drawn blocks with faults would still sign off and the rows meant after extraction would run on schematics.
     - Each drawn block gets its own analog configuration with DRC, LVS, extraction and one row on the block alone. Drawn cells get their ``layout`` key in the rectifier configuration and lose their wire loads.
     - The comparator, series switch, bridge and bias reference are drawn, and each has its own analog configuration with DRC, LVS, extraction and one row on the block alone: the comparator's fast-mode turn-off threshold, the switch's on-resistance and the bridge's drop at the 3 mA peak, and the reference's start-up time. Every row of the rectifier configuration runs on the four extracted netlists, and its report names no drawn block as simulated from the schematic (the passive bridge of the ``passive_bridge`` bench is a separate test cell). The planted layout fault leaves out one via of the bridge's cross-coupling and fails LVS. All from the sign-off run of ``.ci/run`` (README). Covered.
   * - R3
     - minor
     - Offset at tt, fast mode. With a 20 um2 pair and 40 um2 NMOS sinks in weak inversion, 3 sigma is 6.3 to 6.5 mV, and 30 samples can land above 8 mV.
     - Input pair at 32 um2 each, NMOS sinks made of repeated long-channel units totalling over 80 um2 a side, and the threshold and hysteresis legs counted in the budget.
     - ``offset`` row with 30 samples in the sign-off run, every one of which finishes on the extracted netlists (mean less 3 sigma -3.58 mV, mean plus 3 sigma +3.20 mV about the designed 2.5 mV, mean threshold 2.31 mV, signoff run). ``make offset-mismatch`` runs 300 samples: all finished with a mean threshold of 2.46 mV and sigma 1.06 mV, so mean less 3 sigma is -3.21 mV and mean plus 3 sigma +3.13 mV against the designed 2.5 mV. Covered at tt.
   * - R4
     - minor
     - ss_cold. A current-ratio threshold scales with absolute temperature, so 10 mV at 27 C falls to 7.8 mV at -40 C and the offset limit can take it below zero.
     - The slow-mode turn-off threshold is designed at 13 mV at 27 C. The fast-mode threshold was later lowered to 2.5 mV to keep the switch closed through the fast-mode conduction (R14), which gives up this margin in fast mode.
     - ``make offset-corners`` runs the 30 seeds at ss_cold and ff_hot: mean threshold 0.64 mV at ss_cold (3 sigma -5.22 to +1.50 mV about the designed 2.5 mV) and 2.01 mV at ff_hot (-3.85 to +2.88 mV), extracted. At ss_cold a 3 sigma sample opens about 2.7 mV below zero. Recorded, no limit applies.
   * - R5
     - minor
     - Turn-on delay was not budgeted. At ff_hot in fast mode vrect climbs 29 mV/us, so 5 us of delay dumps about 3 mA through the switch.
     - Turn-on delay at most 10 us slow and 1 us fast. Switch and bridge are sized for a 3 mA peak.
     - Efficiency benches print ``peak_switch_ma``, ``closure_drop_mv`` and both delays at every corner. The peak switch current is at most 1.62 mA (slow mode at ff_hot) and vrect less storage at closure at most 59 mV (slow mode at ss_cold). In the whole rectifier the median turn-on delay is 3.58, 4.09 and 2.60 us in fast mode and 23.2, 41.5 and 14.4 us in slow mode at tt, ss_cold and ff_hot (signoff run, extracted). The comparator block bench gives the fast-mode turn-on at 2.14, 3.52 and 1.69 us at tt, ss_cold and ff_hot on the extracted comparator, above the 1 us budget (``comparator_delays`` in ``signoff/pending``).
   * - R6
     - minor
     - Slow mode at ff_hot the switch toggles through the whole conduction, about 16,000 times a second, and a plain CMOS stage after the nA node draws 10 to 50 pC a toggle.
     - At most 20,000 toggles a second and 10 pC from vdd a toggle, with current-starved first stages in the comparator and in the driver. Bench time limits come from a timed run at the slowest corner.
     - ``efficiency_slow`` prints ``bursts_per_s`` and ``vdd_charge_per_burst_pc`` at every corner (signoff run). See R14.
   * - R7
     - minor
     - The comparator's vout-side leg draws through ``vout``, so a quiescent figure read at ``vdd`` alone misses it.
     - Quiescent current is the sum of both storage pins, and the floor of the reverse charge with no input is reported.
     - ``quiescent`` bench prints each pin's current in each mode (11.7 nA through vout in slow mode, 93.9 nA in fast mode, signoff run at tt). Covered.
   * - R8
     - minor
     - ff_hot, 3.3 V storage. With a slow turn-on the terminals and vrect reach about 3.41 V, above the 3.3 V rating of the hv devices.
     - Fast-mode turn-on under 1 us. Peaks are printed and the datasheet states any excess.
     - Efficiency benches print ``peak_terminal_v`` and ``peak_vrect_v``. At ff_hot the terminals reach 3.37 V in both modes (signoff run, extracted), above the 3.3 V rating, so this stays open (``device_voltage`` in ``signoff/pending``).
   * - R9
     - minor
     - A settle time counted from the start of a 10 ms ramp fails, one counted from its end is negative, and real storage ramps far more slowly.
     - Count from the end of the ramp until the current stays within 10 % of its settled value, zero when it already is, for a 10 ms and a 1 s ramp, reporting the later.
     - ``bias_start`` at all three corners with both ramps (0 ms at each, signoff run). Covered.
   * - R10
     - minor
     - The plan gave ``bias`` a ``ready`` output that no block took.
     - ``ready`` is a comparator input, and ``cmp`` is held low while it is low.
     - ``ready`` gates the comparator's output stage. ``cold_start`` and ``cold_start_low`` print the time ``ready`` rises, the largest gate drive of the switch (storage less gate) before it and the charge returned through vout before it. No charge returns through vout before ``ready`` rises (at most 3e-5 % of the charge delivered by then), but the gate sits up to 0.51 V (tt) and 0.71 V (ss_cold) below storage before it, and the cause is not traced (signoff run). Open (``ready_gating`` in ``signoff/pending``).
   * - C1
     - serious
     - Cold start, storage near 0 V. The diode-connected switch holds vrect about 0.8 V above storage. A common-centroid input pair in one shared n-well either forward-biases the vrect source junction (a parasitic PNP to substrate on silicon, which the MOS model hides) or, with the well on vrect, discharges storage through the well.
     - Each input device sits in its own n-well tied to its own source (bulk of the vrect-side device at vrect, of the vout-side device at vout). The pair is kept symmetric with separate wells in an A, B, B, A pattern.
     - Schematic bulks as stated. The layout rule is in the architecture notes of the datasheet and waits for the comparator layout. Listed in ``signoff/pending``.
   * - C2
     - serious
     - A start-up that works on a 10 ms ramp but not on a 1 s ramp leaves the loop off on the slow ramp. Its settled value is then leakage, the current is already within 10 % of it, and the bench reads 0 ms.
     - The settled value comes from a run forced into conduction by a bench kick, and the bench fails unless both ramps end within 10 % of that current with ``ready`` high.
     - ``bias_start`` and ``test_settle_fails_on_a_loop_that_stays_off``. Covered.

One claim was checked and rejected. The ``offset_3sigma`` row bounds both mean minus 3 sigma and mean plus 3 sigma of the trip point less the designed threshold, so a design whose threshold came out at 0 mV would fail it. No change was made.

Review of the first whole circuit
---------------------------------

The first circuit on transistors was read as a netlist and its benches were run at tt, ss_cold and ff_hot, with the Newton iterates of the stopped runs logged per device.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - R11
     - serious
     - Every bench that let the comparator decide with the rest of the rectifier attached stopped with "timestep too small" at the first decision. On the starved nodes of the comparator and the driver one Newton iteration moved a node by tens to thousands of volts, because the kit's PSP103 model has no voltage limiting.
     - MIM capacitors on the starved nodes and the logic, placed per node from Newton logs (design notes, capacitor sizing), a maximum step of 1 us in every deck that runs the comparator, and reltol 1e-4.
     - Every whole-rectifier bench finishes at tt, ss_cold and ff_hot and every one of the 30 ``offset`` samples finishes (signoff run, extracted). All 300 ``offset`` samples (``make offset-mismatch``) finish on the extracted netlists. On the schematic 298 finished and two stopped at a trip after the step collapsed on the ``cmp`` edge. Covered.
   * - R12
     - minor
     - ss_cold. The 0.5 um sink units mirror the 2 um input device at 0.58 of the intended ratio, so the comparator runs below its bias and the turn-on delays miss their budgets.
     - Units at the input device's width, ratio by count or length.
     - Applied: every NMOS mirror device is made of 2 um fingers and the ratios are set by finger count. The comparator block bench and the efficiency benches print the delays at every corner (design notes). Covered. The delays still miss their budgets for other reasons (R5).
   * - R13
     - minor
     - tt, slow mode. With the switch off and vrect within millivolts of vout, both well selectors are off and the n-well floats 0.24 V above both terminals.
     - Shown rather than bounded. While the switch is open the well sits above both terminals, so its junctions are reverse biased, and the selector driven from ``trigger`` ties it to vrect before the gate falls.
     - Efficiency benches print ``well_above_mv`` and ``well_below_mv`` (the most the well rises above, and falls below, the higher of vrect and vout): at most 412 mV above at ss_cold and at most 76 mV below at tt in either mode, and in the fast-mode waveforms the well stays within 0.11 V of vrect while the switch is closed (0 mV median) (signoff run). The forward bias stays below 0.1 V at every corner. Covered.
   * - R14
     - serious
     - Both modes. The turn-off threshold lies above the switch drop for most of each half-wave, so the switch runs in bursts, and each burst costs about 400 time points.
     - A fast-mode turn-off threshold of 2.5 mV (ratio 22:21), so the switch stays closed through the fast-mode conduction, a faster comparator with smaller starved-node capacitors, and the sink units merged into multi-finger devices, which halves the device count and the time of each point. The efficiency cost of each step is in the design notes.
     - Bursts a second: 5,000, 2,600 and 8,000 in slow mode and 4,000, 2,000 and 4,000 in fast mode at tt, ss_cold and ff_hot, within budget. vdd charge a burst: 8.1, 3.1 and 22.8 pC in slow mode and 6.9, 3.1 and 17.4 pC in fast mode, over budget at ff_hot. The slow-mode bench takes 20 minutes at ff_hot and the whole .ci/run 22 minutes on 8 cores (extracted, fresh clone). Open for the charge at ff_hot (``burst_budget`` in ``signoff/pending``).

Review of the margins on the extracted rectifier
------------------------------------------------

With every row met on the extracted netlists, the figures were read away from the rows' own points: the burst loss in slow mode, the cold corner under mismatch, the model's closed state, the way the turn-off is timed, the band edges, the CI time and the memory of the long benches. R21 concerns the macro and was repaired when the macro was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - R15
     - serious
     - Slow mode, every corner. In the burst regime each burst loses its vdd charge q_b and dumps the transducer capacitance C_P from the drop dV at closure, so the loss per delivered charge is q_b V_S / (C_P dV) + dV / 2, smallest at dV = sqrt(2 q_b V_S / C_P). At ff_hot the 22.8 pC of vdd charge a burst sets the 96.53 %, and the designed capacitors on nodes that swing rail to rail in each burst (``decb``, ``dec``, ``decb2``, ``on``, ``openb``, ``nand``, ``hystp`` and ``hystn`` in the comparator, ``trigger``, ``drive`` and the two limiter nodes in the driver) add up to about 2.3 pF in the netlists, about 7.7 pC a burst at 3.3 V, a third of it. At tt and ss_cold the slow turn-on delay (23.2 and 41.5 us against a 10 us budget) sets dV, and the dump costs about 1.2 % and 2.5 %.
     - Budget the burst charge per volt of storage (2.5 pC/V) and the slow turn-on delay (10 us), and take designed capacitance off every node whose Newton log does not need it. Applied: the comparator keeps 200 fF on its starved sources, 100 fF on ``decb`` and ``dec`` and 50 fF on ``sense``, the logic and the hysteresis gates, each placement tried with Newton logs (design notes, Margins).
     - ``efficiency_slow`` in the clean-clone ``.ci/run`` of 05174f4: 97.85, 97.96 and 97.32 % at tt, ss_cold and ff_hot (97.34, 97.50 and 96.53 % before), 4.09, 1.48 and 13.55 pC a burst (2.04, 1.24 and 4.11 pC/V), 44, 47 and 43 mV at closure, slow turn-on 18.1, 29.4 and 10.9 us. Partly repaired: the charge at ff_hot, the turn-on delay and the efficiency at ff_hot still miss their aims (``burst_budget``, ``comparator_delays`` and ``slow_efficiency_margin`` in ``signoff/pending``).
   * - R16
     - serious
     - ss_cold, fast mode, under mismatch. The fast-mode threshold falls from 2.45 mV at tt to 0.82 mV at ss_cold (0.64 mV over the offset row's 30 seeds there), more than absolute-temperature scaling explains, so a seed whose threshold lies below zero keeps the switch closed after the current reverses.
     - Split the fall into its causes with nominal runs, then design against the term that dominates. The threshold-cause runs put it at the 1.2 V supply in the ss corner (-1.22 mV from ss, 27 C, 2.0 V) and the cold (-1.07 mV), and a probe of the branch currents at the trip put the supply term on the sense clamp, which carries 1.4 to 2.5 % of the sink current at 2.0 V and none at 1.2 V (design notes, Margins). Applied: the fast-mode sink ratio is 22:20 and the designed threshold 5 mV at 27 C, which lifts ss_cold by n U_T ln(21/20).
     - ``make reverse-mismatch`` at 05174f4 (each seed's own threshold, cells in the rectifier's order), recorded in ``doc/data``. The 30 thresholds have a mean of 2.54 mV and sigma 1.06 mV, none below zero, the reverse charge reaches 0.29 % at 1 kHz and 0.71 % at 2 kHz, and the median turn-off over the seeds is -22.0 us and +0.78 us from the zero crossing; the latest seed (threshold 0.24 mV) opens 4.07 and 7.33 us late. Repaired for the reverse charge; the worst turn-off stays open (``fast_turn_off_mismatch`` in ``signoff/pending``). Before, at a6f376a, the 30 thresholds had a mean of 0.69 mV with five below zero, and the reverse charge reached 1.62 % at 1 kHz and 2.11 % at 2 kHz. The offset deck at ff, 1.2 V and 85 C gives 6.06 mV (schematic).
   * - R17
     - minor
     - Model, fast mode. The ``model`` bench read the closed-state vdd draw with vrect 150 mV above storage, where the comparator is fully switched, so it equalled the open draw (216 nA at tt), while in conduction the drop sits a few mV above storage, inside the hysteresis band, and the transistors draw 532 nA closed.
     - The ``model`` bench runs a closed-state deck that closes the switch from 150 mV and comes down to the switch's drop at the mean current that the model gives it while closed (8.1 mV at tt), and reads the draw there.
     - ``model`` bench at every corner: 531.8, 112.5 and 1,031.8 nA closed at tt, ss_cold and ff_hot, against 531.9, 112.4 and 1,032 nA in ``efficiency_fast``; the model's fast-mode efficiency at 1 kHz is now 98.17, 97.42 and 98.33 % against 97.94, 97.13 and 98.08 % on transistors (0.23, 0.29 and 0.25 points high, from 0.37, 0.29 and 0.37). Repaired; the rest of the fast-mode gap is in the design notes (behavioural model).
   * - R18
     - serious
     - Turn-off timing, ss_cold and ff_hot. The benches timed the fast-mode turn-off from the designed threshold scaled with absolute temperature, not from the comparator's real trip: at ss_cold most of the 20.2 us median was the gap between the two, and where the switch opened above the scaled level no delay was printed.
     - The fast-mode turn-off is timed from the drop's fall through zero, where the switch current would reverse, the drop at opening less the scaled designed threshold is printed beside it, and a timed delay with no edge fails the measurement.
     - ``efficiency_fast`` at every corner: -17.7, +3.30 and -21.3 us at tt, ss_cold and ff_hot (negative where the switch opens before the current reverses), against 3.56, 20.2 and 7.64 us timed the old way, which is printed beside it for one run. Covered (pytest cases for late, early, burst and missing edges).
   * - R19
     - serious
     - Band edges. The output falls with frequency while the quiescent draw stays, so slow mode at 20 Hz loses several points, and fast mode at 200 Hz bursts many times a half-cycle with reverse charge from the comparator's steady draw through vout.
     - Efficiency of at least 95 % at every band edge and corner is the aim, with the quiescent budgets of 50 nA slow and 0.4 uA fast at tt. Applied: the bias current halved (core on 20 rhigh segments, 10 nA into the comparator), six diode fingers and 13 fast reference currents, the capacitor cut of R15, and a bridge twice as wide and a 300 um switch for fast mode at ss_cold. Quiescent at tt is now 45.9 nA slow and 0.360 uA fast (72.7 nA and 0.575 uA before).
     - ``make band-edges`` at 05174f4, transistors beside the model with each run's CPU time and peak memory, recorded and tabled in the datasheet. Slow mode at 20 Hz gives 94.94, 95.46 and 93.07 % at tt, ss_cold and ff_hot, fast mode at 200 Hz 95.60, 96.43, 94.76 %, slow mode at 200 Hz 98.23, 98.24 and 98.00 % and fast mode at 2 kHz 98.52, 97.37 and 98.85 %. Below the 95 % aim: slow mode at 20 Hz at ff_hot, 93.07 %; fast mode at 200 Hz at ff_hot, 94.76 %; slow mode at 20 Hz at tt, 94.94 %. The model reads 0.43, 0.60, 1.09 points high at 20 Hz and 0.65, 0.58, 0.79 points at fast 200 Hz. Partly repaired (``band_edges`` in ``signoff/pending``). Before, at f33e61a, slow mode at 20 Hz gave 92.66, 93.80 and 90.08 % and fast mode at 200 Hz 93.47, 95.25 and 92.25 %.
   * - R20
     - serious
     - CI time. The slow-mode bench at ff_hot grows with the burst rate, and a lower burst charge moves the best dV down and the rate up; the macro's configuration will add whole-macro runs.
     - At most 10,000 bursts a second and 25 minutes for the slow bench at ff_hot, and the macro's configuration run beside the rectifier's.
     - The README gives each long bench's minutes and peak memory. In the clean-clone ``.ci/run`` of 5a93f70, with nothing beside it, the slow bench at ff_hot finished 36.4 minutes after the rectifier's run began, and the whole ``.ci/run`` took 41.7 minutes. In the clean-clone ``.ci/run`` of 05174f4, with the band-edge and mismatch runs beside it, the slow bench at ff_hot gave 9,800 bursts a second (within the 10,000) and finished after 58.1 minutes, and the whole ``.ci/run`` took 67.5 minutes: the faster comparator bursts more often (6,400 a second at tt against 5,000), and each burst costs about 400 time points. In the clean-clone ``.ci/run`` of 78f5a99 the macro's configuration ran beside the rectifier's and took 20.3 minutes, the slow bench at ff_hot finished after 59.1 minutes and the whole ``.ci/run`` took 61.9 minutes. Open (``burst_budget`` in ``signoff/pending``); the slow bench was not timed alone on the present circuit.
   * - R21
     - serious
     - Macro row. Reusing ``efficiency_fast.sp`` for the macro's own configuration would include the schematic top level next to the extracted macro and probe schematic names (``xdut.xswitch.gate``) that the flat extraction calls ``xswitch_gate``, so the run would stop, repeat the four-block figures or lose its probes, and LVS alone would not show it.
     - The macro's row has its own deck (``benches/macro_efficiency_fast.sp``), which includes no schematic and probes the extracted names, and the README sets its figures beside the four-block run with the wiring capacitance that the macro adds.
     - ``signoff run signoff/macro.toml`` in the clean-clone ``.ci/run`` of 78f5a99: 98.5547, 98.2267 and 98.5912 % at tt, ss_cold and ff_hot against 98.5552, 98.2279 and 98.5918 % on the four blocks' extractions, with 57, 49, 11, 23 and 0.2 fF more on ``vrect``, ``vout``, ``cmp``, ``ibias`` and the switch's gate (README, Macro). ``spec/values.csv`` names the netlist ``layout``, the macro's own extraction, where the four-block run reads ``configured``. Repaired.
   * - R22
     - serious
     - Memory, every long bench. The decks saved every node, about 6 kB a time point: the slow-mode bench held 4.0 GB at ff_hot, and three 750 ms runs at 20 Hz at once would fill the 23 GB machine.
     - Every deck saves only the vectors that its measurement reads.
     - Peak memory of each long bench before and after, in the README and the design notes (measurement): ``efficiency_slow`` at ff_hot 4,003 MB before and 601 MB after, the 750 ms runs at 20 Hz 245 to 362 MB. Covered.

Review of the switch-only mode
------------------------------

The switch-only mode and its storage guard were reviewed in the plan before they were built. R23 to R26 hold the failing cases that were shown. The storage guard that repairs R23 is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - R23
     - serious
     - Cold start with ``shorting`` high, tt, 100 nF, no load, V_P 2.5 V. The plain bridge stops charging near V_P, but with the short each half-cycle delivers C_P (2 V_P - V_S), so storage passes 3.3 V about 20 ms after the comparator takes over and ends near 2 V_P (4.9 V). A sleeping node on a wagon is exactly this light load, for any V_P between 1.65 and 3.3 V.
     - A storage guard that holds the short closed while storage is above V_guard (3.35 to 3.6 V), in either mode. Until it exists, the system must hold storage within 3.3 V while ``shorting`` is high (README and datasheet, Switch-only mode), and the short control's ``full`` input, which holds the short closed, is tied low in the macro.
     - Not repaired: the storage guard is not built (``storage_guard`` in ``signoff/pending``), and no cold start with ``shorting`` high was run. The condition of use stands in the README and the datasheet (Switch-only mode). Open.
   * - R24
     - serious
     - First instant of a short at ff_hot, 3.3 V. The far terminal is held at vss by the bridge's lower NMOS (about 4 ohm), so legs sized as resistances for 40 mA draw 72 mA, while a 5 % residual within the short at ss_cold needs them six times stronger. The return also crosses the lower NMOS and the vss strap, sized for 3 mA.
     - The legs' gate is clamped near two thresholds by two diode-connected copies of the leg, so the short saturates near 32 mA at tt and ff_hot, and the legs are fully on at ss_cold, where the clamp lies above storage. The bridge's vss, inp and inn busses and the macro's drops carry 20 mA at 1 mA per um of metal counted over the layers.
     - ``short_current`` of the short switch's configuration on the extracted block and bridge: 32.0, 16.1 and 31.7 mA into the leg, 14.5, 3.3 and 19.0 mA in the bridge's lower NMOS, 1.73, 2.34 and 2.68 us to 5 % of storage at tt, ss_cold and ff_hot. ``switch_only_fast`` in the clean-clone ``.ci/run`` of 57fcd66: peak terminal current 30.8, 14.9, 29.6 mA and legs' gate 1.24, 1.19, 1.12 V at tt, ss_cold and ff_hot (30.8, 14.8, 29.5 mA in that of 0bf2ea2, with the former short control). Covered.
   * - R25
     - minor
     - 2 kHz, fast mode. The short begins after the terminal has fallen by V_off + V_det, where the current is already about 0.2 I_P, so a 10 us short loses 2.3 to 2.8 % of the output, and the detector costs the whole fall from the last opening plus its delay times the slope.
     - t_short at most 5 us in fast mode (a timer on a copy of the bias current; 2.9 to 4.3 us in the clean-clone ``.ci/run`` of 57fcd66), with the short current of R24. The switch-only benches print t_short, the residual and the detector's delay.
     - ``switch_only_fast`` in the same run: t_short 2.86, 4.25, 3.50 us, residual 0.033, 0.107, 0.264 % of storage, detector delay 21.4, 28.2, 21.3 us at tt, ss_cold and ff_hot; the short control's own row ``short_time`` gives 2.93, 4.24 and 3.51 us (3.16, 4.37, 3.85 us and 3.23, 4.35, 3.07 us with the former short control, in the run of 0bf2ea2). The detector fires 20 to 30 us after its threshold, when the terminal has fallen about 100 to 140 mV. Covered for t_short; the delay is printed, with no aim of its own.
   * - R26
     - minor
     - Switch-only slow mode at ff_hot bursts about twice as often as the plain mode, so a 70 ms bench costs about as much as 140 ms of the plain one, and three corners would add about 50 CPU minutes to CI.
     - ``switch_only_slow`` runs at tt in CI and at every corner in ``make switch-only-corners``, with its bursts printed against 20,000 a second.
     - ``switch_only_slow`` at tt in the clean-clone ``.ci/run`` of 57fcd66: 11,400 bursts a second, ratio 1.852, 79.23 %. ``make switch-only-corners`` of 57fcd66: 11,400, 6,400 and 17,400 bursts a second at tt, ss_cold and ff_hot, within 20,000, ratio 1.852, 1.879 and 1.864, efficiency 79.23, 80.08 and 78.62 %, in 16.8, 8.9 and 24.3 minutes of wall time with KLU beside other runs (31.3, 17.5 and 44.8 minutes with the former short control at 6e4384c). The idle short control took 42 % of the CPU of every deck, and 57fcd66 cut it from 76 to 50 MOS devices (design notes, Switch-only mode, Idle short control): the clean-clone ``.ci/run`` of 57fcd66 ended with every configuration in SIGNOFF PASS in 43.9 minutes on 8 cores, ``switch_only_slow`` at tt taking 17.3 of them, against 74.2 and 32.3 minutes for 00689f8 (README, CI time). Covered for the bursts, the corners and CI on a machine of that speed; the clean-clone ``.ci/run`` of 47b5ec3 took 47.6 minutes for the same work; on a machine about half as fast the whole run should take about 90 to 115 minutes, within CI's 120, but none was run there (``switch_only_ci``).
