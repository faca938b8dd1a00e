Design notes
============

Each entry records a failure met while the blocks were designed, its cause and the fix. Figures name the deck or bench that produced them. Figures marked as from a block testbench come from block-level decks that were run while the blocks were designed and are not among the committed benches.

Comparator
----------

Hysteresis switch kicks the sense node
   The device that connects the hysteresis leg injected its channel charge into the sense node, and when placed at the source of the leg also into the sink bias line. Each kick moved the trip point backwards and ``cmp`` chattered. The leg is connected through a transmission gate, so the two channel charges cancel. Its gates were first driven by current-starved inverters with slow edges, and a small latch current in the first stage held the decision while the leg settled. Both were later removed for speed (see below), with the gates driven from the logic.

Input pair left weak inversion
   With a W/L of 2 the input pair ran in moderate inversion in fast mode, so the turn-off threshold at ff_hot came out at 19 mV instead of the 15.5 mV that the weak-inversion ratio predicts. The pair is now 20 um by 2 um in two fingers (W/L of 10), which restores the PTAT scaling (15.2 mV at ff_hot, 10.0 mV at ss_cold, from a block testbench).

Limiters on the sink bias line
   Pull-down limiters of the first stages mirrored from the sink bias line kicked that line on every transition and shifted the threshold for a while afterwards. The first stages are limited on the pull-up side only.

Narrow mirror devices carry less than their share
   The 0.5 um wide sink units mirrored the 2 um wide input device at 0.72 of the intended quarter at tt (3.6 nA for 5 nA) and at 0.58 at ss_cold, because of the narrow-width threshold shift (block testbench), so the comparator ran below its planned bias. Every NMOS mirror device now has 2 um fingers at 20 um length, the input device is four such fingers, and every ratio is set by finger count.

Parallel units as fingers
   The sink units were first drawn as repeated instances, 83 of the comparator's 111 MOS devices, and the device evaluations of those units set most of the CPU time of every whole-rectifier run. Each group of units is now one device with one finger a unit (for example ``w=44u ng=22`` for the vrect-side sink). A four-unit group and its four-finger device carried the same current to five digits at tt. The mismatch of a multi-finger device is drawn once for its whole area, which has the statistics of the independent units it replaces.

Designed capacitors made the comparator slow
   The capacitors that cured the transient stop (390 fF on the starved nodes, 200 fF on ``sense`` and on the logic) slowed every internal edge, because the stages that drive them carry nA. A block testbench that drives vrect through the static trip points and then through one burst edge at the slew of a real burst (20 mV/us fast, 2 mV/us slow) measured turn-on delays of 2.6 us fast and 18 us slow at tt (budgets 1 us and 10 us), turn-off delays of 20 us and 155 us (budgets 5 us and 50 us), and up to 414 us for the slow turn-off at ss_cold. The vdd charge of one burst was 99 pC at ff_hot in slow mode, against the 10 pC budget. Separate supply pins per stage showed where it went: 43 pC of shoot-through in the long-channel inverter after ``dec`` and 29 pC in the logic after it, because ``dec`` rose at 20 nA into 390 fF.

   The changes were tried in steps on that testbench. The figures are for ff_hot, slow mode, where the charge is largest.

   .. list-table::
      :header-rows: 1

      * - Step
        - Charge a burst
        - Slow turn-on, turn-off at tt
      * - Units at full width, second-stage pull-up of 16 reference currents, long inverter at 1 um, 50 fF on the logic
        - 87 pC
        - 12.5 us, 118 us
      * - Second-stage pull-up of 8, long inverter at 20 um, switch driver limiters at 3 um with 100 fF
        - 43 pC
        - 15.6 us, 116 us
      * - Clamp on ``sense``, first-stage pull-up of 4 reference currents, logic inverter at 2 um
        - 24.5 pC
        - 16.3 us, 31.8 us
      * - Hysteresis gates driven from the logic instead of starved inverters
        - 20.8 pC
        - 12.7 us, 30.0 us
      * - Latch removed, 200 fF on the starved nodes, 50 fF on ``sense``, long inverter at 8 um
        - 14.8 pC
        - 9.5 us, 8.6 us

   The clamp is a diode-connected long NMOS on ``sense``. It conducts only well above the first stage's trip, so ``sense`` no longer swings to vrect while the switch is closed and the turn-off starts from a few hundred mV. The latch in the first stage was no longer needed once the hysteresis leg switched within the output edge, and no chatter was seen without it on the testbench. The committed ``comparator_timing`` bench (``make comparator-timing``) gives the figures of the final netlist, which is the last step with the fast-mode and capacitor changes described below, on the extracted blocks and, in parentheses, on the schematic.

   .. list-table::
      :header-rows: 1

      * - Figure (``comparator_timing``, extracted, schematic in parentheses)
        - Budget
        - tt
        - ss_cold
        - ff_hot
      * - Fast mode, turn-on and turn-off threshold
        -
        - 20.5 mV, 2.4 mV (20.4, 2.5)
        - 15.8 mV, 0.8 mV (15.5, 1.0)
        - 25.8 mV, 2.1 mV (25.6, 2.2)
      * - Fast mode, turn-on and turn-off delay
        - 1 us, 5 us
        - 2.14 us, 2.10 us (1.61, 1.71)
        - 3.52 us, 6.01 us (2.96, 5.08)
        - 1.69 us, 1.36 us (1.24, 1.08)
      * - Fast mode, vdd charge a burst
        - 10 pC
        - 7.3 pC (6.8)
        - 3.1 pC (3.0)
        - 20.8 pC (19.6)
      * - Slow mode, turn-on and turn-off threshold
        -
        - 30.3 mV, 12.3 mV (29.1, 12.5)
        - 25.7 mV, 6.5 mV (24.4, 7.0)
        - 33.9 mV, 14.1 mV (33.0, 14.3)
      * - Slow mode, turn-on and turn-off delay
        - 10 us, 50 us
        - 18.3 us, 17.2 us (14.2, 14.2)
        - 28.7 us, 43.4 us (24.4, 38.4)
        - 14.3 us, 10.2 us (10.8, 8.1)
      * - Slow mode, vdd charge a burst
        - 10 pC
        - 10.2 pC (9.7)
        - 3.1 pC (3.0)
        - 24.7 pC (22.3)

   Every turn-on delay, the fast turn-off at ss_cold and the charge at ff_hot still miss their budgets. ``sense`` has to rise from its rest level to the first stage's trip on the small excess current of the input device, and that sets most of the turn-on delay. Against the last step of the first table, the final netlist adds the fast-mode bias of seventeen reference currents and the 390 fF on ``decb`` and ``dec`` and 200 fF on the logic that the transient needs (capacitor sizing, below), which raise the charge at ff_hot from 14.8 to 22.3 pC in slow mode and the slow turn-on at tt from 9.5 to 14.2 us.

Fast mode burst through the whole conduction
   The fast-mode bias was raised from nine to seventeen reference currents, which brought the fast turn-on at tt from 1.46 to 1.11 us (block testbench) and the fast quiescent current at tt to 0.58 uA (limit 1.2 uA). With that bias the fast-mode turn-off threshold came out at 15.7 mV at tt and 19.3 mV at ff_hot (block testbench), above the switch drop at the fast-mode peak current (about 13 mV at tt). The switch then reopened as soon as the closure dump ended and burst through the whole conduction with a period of a few us. ``efficiency_fast`` ran into its 20-minute limit at tt and ff_hot (``signoff sim``). Five more vout-side sink fingers, switched in by the fast-mode signal, make the fast-mode ratio 22:21 and the turn-off threshold 2.5 mV at tt, 1.0 mV at ss_cold and 2.2 mV at ff_hot (``comparator_timing``). The switch now stays closed until the current has nearly ended, and the fast-mode bench runs in under 3 minutes. The designed fast-mode turn-off threshold is 2.5 mV, which the ``offset`` bench subtracts. The slow mode keeps 22:16 (12.5 mV at tt), because its drop never reaches any usable threshold.

Slow-mode burst rate against run time
   In slow mode the switch drop is about 1 mV, so every conduction is a train of bursts, each delivering C_P times the hysteresis and the overshoot at closure. The old comparator's 155 us turn-off held the switch closed long after the trip, which gave few bursts (1,800 a second at tt) at the cost of reverse charge at ss_cold. With the faster comparator slow mode bursts 6,400 times a second at tt and 10,200 at ff_hot (30 ms runs), within the 20,000 budget, but at about 400 time points a burst the 150 ms bench then takes several times longer. Two ways to fewer bursts were tried on the block testbench and in 30 ms runs. A weaker first-stage pull-up in slow mode (a quarter and an eighth of the reference current) lengthened the turn-off to 67 to 98 us at tt and 176 to 253 us at ss_cold, and the slow rise of ``decb`` let the second stage draw 43 to 58 pC a burst at ff_hot. Twenty-two more hysteresis fingers in slow mode cut the bursts by 30 % (4,800 and 7,200 a second) and the run time by 13 %, and raised the turn-on threshold above 50 mV, which adds dump loss in every burst. Neither was kept. The merge of the sink units into multi-finger devices (above) cut the time of each point instead: the 150 ms bench at tt took 32.6 minutes at 7,600 bursts a second before the merge and 21.2 minutes at 6,000 after it (``signoff sim`` and the signoff run, both with other jobs on the machine). The cost of the faster comparator in slow mode is efficiency at tt and ss_cold, 97.39 % and 97.55 % against 98.31 % and 98.38 % before, because each burst now dumps C_P over the hysteresis instead of conducting the transducer current at a millivolt for the old 155 us. At ff_hot the smaller charge a burst wins, 96.52 % against 95.64 % (signoff runs).

Fast-mode threshold in the cold
   The fast-mode turn-off threshold is 2.45 mV at tt but 0.82 mV at ss_cold on the extracted comparator, and the offset row's 30 seeds at ss_cold average 0.64 mV, so a seed whose threshold lies below zero keeps the switch closed after the current reverses. Scaling with absolute temperature explains 0.55 mV of the fall. Nominal runs of the committed offset deck with one condition moved at a time, and with the reference block replaced by an ideal 10 nA or 37 nA, split the rest (``make threshold-causes`` at 98e40c4, recorded in ``doc/data/threshold_causes.csv`` and tabled in the datasheet):

   .. list-table::
      :header-rows: 1

      * - Condition
        - Reference (nA)
        - Threshold (mV)
        - With 37 nA forced (mV)
      * - tt, 27 C, 2.0 V
        - 19.9
        - 2.45
        - 2.79
      * - tt, -40 C, 2.0 V
        - 13.3
        - 1.51
        - 2.01
      * - tt, 27 C, 1.2 V
        - 19.7
        - 2.22
        - 2.54
      * - tt, 27 C, 3.3 V
        - 20.2
        - 1.74
        - 2.02
      * - ss, 27 C, 2.0 V
        - 15.7
        - 3.02
        - 3.34
      * - ss, 27 C, 1.2 V
        - 15.6
        - 1.80
        - 2.34
      * - ss, -40 C, 2.0 V
        - 10.5
        - 1.96
        - 2.42
      * - ss, -40 C, 1.2 V (ss_cold)
        - 10.4
        - 0.82
        - 1.74

   The ss process alone raises the threshold (3.02 mV against 2.45 mV). From there the 1.2 V supply takes off 1.22 mV and the cold 1.07 mV, and the two together 2.20 mV, so at ss_cold the supply and the temperature each carry about half of the fall and add up. At tt the 1.2 V supply costs only 0.24 mV and at ss 1.22 mV, which points to the headroom of the comparator's stacked legs where the device thresholds are high; the node voltages were not traced. The temperature term is 1.7 times what absolute-temperature scaling gives at tt (0.94 mV against 0.55 mV). The reference current falls with both, from 19.9 nA to 10.4 nA, and forcing 37 nA at ss_cold restores 0.92 mV of the 1.63 mV fall. At tt the same forcing moves the threshold by 0.34 mV, so the comparator's ratio depends on its bias little at tt and much in the ss corner at 1.2 V. So the margin work designs against the supply term at ss and the temperature term together, not against a fixed offset, which would stack on the 3.36 mV at tt and 85 C.

   signoff's mismatch seed N draws each device's mismatch in netlist order, so the offset row's seed N, in a deck that instantiates the reference before the comparator, is not the comparator of seed N in an efficiency deck, which instantiates the bridge, the switch, the comparator and then the reference. ``make reverse-mismatch`` therefore reads each seed's threshold from the offset deck with its cells in the rectifier's order.

Bias reference
--------------

Start-up sense fooled by a charging gate
   The first start-up sense compared a copy taken from the PMOS gate with a copy from the NMOS gate. On slow storage ramps the charging current of the NMOS gate made the PMOS side run ahead, and ``ready`` rose at 0.7 V at ss_cold while the loop carried 0.05 nA. Both inputs of the current comparator now come from one PMOS-gate copy.

Kick drove the sensed node
   With the sense taken from the NMOS gate, the start-up kick drove the sensed node directly and tripped the comparator before the loop had closed, so ``ready`` bounced at 0.9 V at ss_cold. The sense now comes from the PMOS-gate branch, which only the loop can drive.

Narrow copy device
   A 1 um wide copy of the 4 um unit NMOS gave a current ratio of 0.20 at tt and 0.18 at ss_cold instead of 0.25, which removed the margin of the current comparator at ss_cold and delayed ``ready`` to 1.2 V. Copies are now scaled in length or finger count at constant finger width.

Core resistor value
   A first estimate of 2.4 Mohm assumed I = n U_T ln(K) / R. With the NMOS bulks at vss the loop current is U_T ln(K) / R, so the core resistor is 3.9 Mohm of rhigh for 10 nA in the core, and a 2:1 mirror sources 20 nA into ``ibias``.

Halved core current
   The core resistor was doubled to 20 segments (7.8 Mohm) to cut the quiescent draw, and every transistor kept its size. The core now carries 4.8 nA a branch at tt and ``ibias`` 9.6 nA. ``bias_start`` gives 9.6, 5.1 and 18.1 nA at tt, ss_cold and ff_hot, against 19.9, 10.4 and 37.7 nA before. The level-sense resistor was kept, so the degenerated sink falls by less than the pull-up. At tt it tops out at 2.2 nA against 2.6 nA of pull-up (3.2 and 5.3 nA before), which leaves about 19 % of margin at every corner instead of 68 %. ``ready`` still rises at 0.68 V on the 1 s ramp at tt.

Series switch
-------------

Slow Schmitt output
   With every Schmitt device at L = 20 um the long feedback gates loaded the trigger node, its edges slowed to 200 to 500 ns, and the buffer drew current through both halves. The charge from vdd per toggle at ff_hot rose from 16 to 24 pC. Long devices are now used only where the gate sits on ``cmp`` or a rail, and the short feedback devices sit in series with long devices gated from the rails.

Starved Schmitt supply
   A long PMOS feeding the Schmitt trigger let its high output sag during slow edges and left the buffer half on (26 pC a toggle). It was removed.

Schmitt trigger nodes pumped past the rails
   In whole-rectifier runs the inner nodes of the Schmitt trigger (between the long rail-gated devices and the short feedback devices) were charge-pumped by each toggle of ``cmp``, to +12 V and -10 V within 2 ms at tt, because both devices on each node can be off at once. Each such run then stopped on "timestep too small". The input stage is now a current-starved inverter whose 12 um limiters are gated from the rails, so every inner node stays tied to a rail. The comparator already gives ``cmp`` sharp edges, so the trigger's hysteresis is not needed there. With a 1 us ``cmp`` edge the charge from vdd per toggle is 0.94 pC at tt, 0.27 pC at ss_cold and 4.4 pC at ff_hot, and the cmp-to-gate delay is at most 0.28 us (switch block decks rerun on the new netlist).

Floating well
   While the switch conducts, vrect and vout are only millivolts apart, so both well selectors are off. At ss_cold gate leakage pulled the well 0.44 V low and the falling gate coupled it a further 0.3 V down. A third well device, switched from the early Schmitt output, now ties the well to vrect while the switch is on. A tie to vout while the switch is off was tried first and made diode mode worse (0.3 V forward), so it was removed.

Turn-off threshold against the switch resistance
   The +13 mV turn-off threshold equals 370 uA through the 35 ohm switch at tt and 620 uA at ff_hot. The slow-mode peak current of 38 uA drops only 1.3 mV, so in slow mode the switch reopens as soon as it closes and toggles through the whole conduction. This is the toggling regime that the architecture budgets (at most 20,000 toggles a second and 10 pC a toggle). It is not a fault of the switch, but it sets the CPU time and the per-toggle loss of every slow-mode run. In fast mode the threshold is now 2.5 mV, below the drop for most of the conduction (see the comparator).

Starved input inverter against a faster ``cmp``
   With 12 um limiters and 390 fF on its inner nodes the driver's input inverter gave ``trigger`` edges of about 0.5 us at ff_hot, and the buffer after it drew 9 pC a burst of shoot-through (block testbench with separate supply pins). ``cmp`` now has sharp edges from the comparator's output stage, so the limiters are 3 um long and the inner nodes carry 100 fF, which cut that share to 0.8 pC.

Wider main switch
   The main device was widened from 200 um in 20 fingers to 300 um in 30 fingers, which lowered the extracted on-resistance from 35.0, 78.0 and 21.1 ohm to 23.4, 52.6 and 14.1 ohm at tt, ss_cold and ff_hot. The well selectors, the ntap strip and the well follow the array's right edge. The gate charge of a full swing rose in proportion, from 0.32 to 0.48 pF per volt at tt in the schematic, and the driver was kept. With vrect and vout held at the supply and ``cmp`` stepped, the gate at ss_cold now falls in 25 ns instead of 18 ns and rises in 14 ns instead of 10.5 ns (10 to 90 %, schematic). The delay from ``cmp`` to the gate's midpoint grew by only 3 to 4 ns, to 92 ns on closing and 278 ns on opening, because the starved input inverter sets it. In the same deck the well's dip during the gate fall rose from 67 to 71 mV at ss_cold and from 90 to 103 mV at tt.

Measurement
-----------

Slow switch-only corners read from the wrong log
   The first ``make record-switch-only-corners`` stopped with no figures: ``rectifier/record.py`` looked for the slow switch-only figures in each run's ``run.log``, which holds ngspice's output, while the measurement writes them to ``post.log``. It now reads ``post.log``, and two tests hold it to a folder with every figure and to one that lacks one.

Delays undefined at a crossing
   The first version of the burst measurement failed the whole efficiency figure when no gate edge followed a crossing of the designed threshold. At the fast_hot_low crossing (ff, 1.2 V, 85 C) the fast-mode turn-off trip comes out at 3.2 mV against 3.0 mV designed, so every opening came before the drop reached the designed value, and ``make crossings`` lost the efficiency of that run. The measurement then printed the count of such edges and left out only the delay that could not be measured, with a note. That let a timed figure vanish, and the fast-mode turn-off is now timed from the drop's zero crossing (next entry), which every opening has. A delay that still has no edge to time now fails the whole measurement again, so the bench prints no figure and its rows fail, rather than losing one figure without notice.

Turn-off timed from the designed threshold
   The efficiency benches timed the fast-mode turn-off from the fall of vrect less storage through the designed 2.5 mV scaled with absolute temperature (1.94 mV at -40 C, 2.98 mV at 85 C). The comparator's real trip lies elsewhere (0.82 mV at ss_cold and 2.16 mV at ff_hot in the threshold-cause runs above), so at ss_cold most of the 20.2 us median was the drop's slow fall from 1.94 mV to the real trip, and where the switch opened above the scaled level nothing was printed. The fast-mode bench now times each opening from the drop's fall through zero, where the switch current would reverse: a positive delay is late (reverse current flows), a negative one early. An opening with no fall through zero before the next closing is a burst, not a turn-off, and is counted as ``openings_before_reversal``. The drop at the opening less the scaled designed threshold is printed beside it (``turn_off_trip_from_designed_mv``), and the old figure stays for one run as ``turn_off_threshold_delay_us``. Slow mode opens before the reversal by design, so its turn-off is still timed from its designed threshold. On the same waveforms (``signoff sim`` of ``efficiency_fast`` at f921845):

   .. list-table::
      :header-rows: 1

      * - Corner
        - From the zero crossing (us)
        - From the scaled threshold, old (us)
        - Drop at opening less the scaled threshold (mV)
        - Burst openings in the window
      * - tt
        - -17.7
        - 3.56
        - +0.29
        - 21 of 40
      * - ss_cold
        - +3.30
        - 20.2
        - -2.07
        - 0 of 20
      * - ff_hot
        - -21.3
        - 7.64
        - +0.60
        - 21 of 40

   So at ss_cold the switch opens 3.3 us after the current reverses, not 20 us, and at tt and ff_hot it opens about 20 us before. There the fast-mode switch does not stay closed through the conduction: each half-cycle it opens once near 4.9 mV (88 uA at tt), vrect rises to the turn-on threshold and the switch closes again 11 us later, and it opens for good near 2.8 mV, 17.7 us before the current would reverse, which is why fast mode shows 4,000 closures a second at 1 kHz. The efficiency figures are unchanged by the new measurement.

Every node saved
   The bench decks saved every node of the rectifier, about 6 kB a time point, so the 150 ms slow-mode bench held 4.0 GB at ff_hot and the ``model`` bench 2.9 GB at tt, and a 750 ms run at 20 Hz would reach several times that. Three such runs at once would fill this 23 GB machine, and CI runs up to eight benches side by side. Every deck now saves only the vectors that its measurement reads (``.save``). Peak resident memory of one run before and after, each read by GNU time around ``signoff sim`` at the bench's slowest corner: ``efficiency_slow`` 4,003 MB before and 601 MB after (ff_hot); ``model`` 2,879 MB and 492 MB (tt); ``cold_start`` 1,231 MB and 116 MB, ``cold_start_low`` 1,125 MB and 116 MB (ff_hot); ``efficiency_fast`` 280 MB and 116 MB (tt). The before runs are of 8ec2a41 and the after runs of f921845, each beside four to eight other runs, so their minutes compare only roughly: 44.4 and 40.5 minutes, 33.0 and 40.1, 8.2 and 7.0, 7.4 and 6.3, 2.8 and 2.8. The figures that the benches print are unchanged. The 750 ms runs at 20 Hz of the band-edge run peaked at 245 to 362 MB.

Noise analysis under a save list
   With a ``.save`` line in the ``model`` bench's noise deck, ngspice stopped with "no data saved for Noise analysis", because the noise analysis writes only its own spectra and a ``.save`` list names none of them. The deck now names the vectors of each analysis with a ``save`` command before it: the sense node and ``cmp`` for the dc sweep and the operating point, and ``onoise_spectrum``, ``inoise_spectrum``, ``onoise_total`` and ``inoise_total`` for the noise analysis. The trip and the noise came out as before (13.68 mV and 383.3 uV at tt, ``signoff sim`` of a test bench).

Closed draw read at the end of a closure
   The steady closed-state draw was first read from every sample after the switch had been closed for 50 us. On the extracted netlists the slow-mode turn-off at ss_cold takes about 58 us, so the samples just before each opening, where the comparator is already switching, were read as the steady draw (121 nA against 30 nA open), and the charge a burst came out at -2.5 pC. The closed draw is now read only where the switch has been closed for 50 us and stays closed for 50 us more. The slow-mode figure at ss_cold became 3.1 pC and the fast-mode figures rose from 4.7, 1.2 and 12.5 pC to 6.9, 3.1 and 17.4 pC at tt, ss_cold and ff_hot (the same waveforms measured again), which agree within 1 and 3.4 pC with the 7.3, 3.1 and 20.8 pC of the comparator's own bench. A pytest case with a draw before each opening covers it.

Whole rectifier
---------------

Transient stops at the first comparator decision
   Every bench that let the comparator decide with the rest of the rectifier attached stopped with "timestep too small" within a few milliseconds (``efficiency_slow`` near 2 ms, ``efficiency_fast`` near 0.3 ms, ``cold_start`` near 4 ms, and 2 of the 30 mismatch samples of ``offset``, each at a trip). Tolerances, ``method``, ``maxord``, KLU, ``gmin``, ``itl4``, ``cshunt`` up to 10 fF, maximum steps from 0.2 us to 20 us, and the removal of single sub-blocks did not cure it. ``rshunt`` of 1 Gohm let runs finish but added 460 nA of quiescent current, so it cannot stand in a sign-off.

   The cause is Newton divergence. The kit's PSP103 model applies no voltage limiting, so one Newton iteration can move a node that carries nA through a few fF by tens to thousands of volts, and ngspice retries the rejected step from the diverged iterate until the device equations return NaN. The reported node is the first node of the deck, which is why the stop first looked like a failed device evaluation. A Newton log of a ``cold_start`` stop at 24.66 ms (tt) shows the pattern: ``dec`` ramped through the threshold of the long-channel inverter inside a 1 us step, ``decb2`` moved 4.3 V in one iteration, and ``on``, ``openb``, ``cmp`` and the driver's input followed to 70 V within ten iterations.

   Every starved node of the comparator and the driver and every node of the logic chain after them now carries a MIM capacitor, every deck that runs the comparator limits the step to 1 us, and ``reltol`` stays at 1e-4. The sizes follow.

Capacitor sizing
   Three placements were run through ``efficiency_slow``, ``efficiency_fast`` and ``cold_start`` at tt with ``signoff sim``. All used ``cap_cmim`` returned to the rail that the node rests at.

   .. list-table::
      :header-rows: 1

      * - Placement
        - Result at tt
      * - 390 fF on the starved sources (``s1p s2p s1hn hdp1 hdn1 hdp2 hdn2 upper lower``), 97 fF on the stage outputs (``decb dec hystp hystn trigger``), 55 fF on the logic chain
        - Stopped: ``efficiency_slow`` at 99.2 ms, ``efficiency_fast`` at 8.87 ms, ``cold_start`` at 24.66 ms
      * - 390 fF on every starved node and stage output, 200 fF on the logic chain (``decb2 on openb nand drive``)
        - Finished every bench. Slow mode 98.33 % at 2,400 toggles a second, fast mode 98.29 % at 18,000 with 68 mV of overshoot at closure
      * - As above with 55 fF on the starved sources
        - Finished every bench. Slow mode 98.12 %, fast mode 97.94 % with 100 mV at closure and a 1.50 mA peak switch current

   A Newton log of the first placement's fast-mode stop (8.81 ms) points at the capacitor on the starved source: ``decb`` fell 1.5 V in one iteration as ``sense`` began to move, and ``dec``, fed from the 390 fF on ``s2p`` through the unstarved pull-up, jumped to 19 V in the next. A large capacitor on a starved source acts as a reservoir that removes the starving within one step. The second placement is used, with the capacitor on ``sense`` described below. Its cost appeared at ss_cold in fast mode, where the reverse charge rose to 2.58 % (limit 3 %), against 0.05 % with the first placement.

   With the second placement ``efficiency_fast`` still stopped at ff_hot, at 9.30 ms. Its Newton log showed ``sense``, the comparator's input node, which had no designed capacitor, moving 1.6 V in one iteration as the input device's current rose with the overshoot, after which ``decb`` went to -12.5 V. With 200 fF on ``sense`` the run finished at 97.91 % and 26,000 toggles a second, and with 100 fF at 97.77 % and 32,000, so 200 fF is used. A maximum step of 0.25 us without the capacitor was not run to the end at ff_hot. The ``sense`` capacitor also changed fast mode at ss_cold, where the reverse charge fell from 2.58 % to 0.05 % and the overshoot at closure rose from 93 to 117 mV. The 0.25 us step alone left the reverse charge there at 2.66 %, so that figure does not come from the step size.

   The ``sense`` capacitor also moved the ``offset`` bench's result, which reads the trip point on a 35 uV/us ramp. Over the 30 fixed seeds at tt the mean turn-off threshold fell from 11.75 mV to 10.09 mV with sigma about 1.4 mV in both, so mean less 3 sigma is -7.23 mV against the row's -8 mV (``signoff sim`` before the capacitor, ``signoff run`` after). The margin is small, and raising the comparator's bias (the narrow sink units above) is the way to restore it.

   The faster comparator of the comparator sections changed the placement. The starved sources (``s1p s2p``) carry 200 fF, ``decb`` and ``dec`` 390 fF, ``sense`` 100 fF because the clamp now bounds it from above, and the logic and the hysteresis gates 200 fF. The driver's inner nodes carry 100 fF and ``drive`` 50 fF. With 200 fF on ``decb`` and ``dec`` as well, ``efficiency_fast`` stopped at tt at 11.47 ms. Its Newton log showed ``dec`` swinging between 1.88 V and 2.02 V for ten iterations as ``decb`` rose through the second stage's threshold, then falling to -0.5 V, after which ``decb2`` went to 12 V and the comparator's nodes followed to 1 kV. The same deck finished with 390 fF on ``decb`` and ``dec`` (97.96 %), with 390 fF on the starved sources as well (97.96 %), and with the 200 fF values and a 0.5 us maximum step (97.96 %). The first of these is used.

   With 50 fF on ``sense``, the logic and the hysteresis gates, ``cold_start`` stopped at ss_cold at 14.2 ms. Its Newton log showed ``decb2`` rising 0.33 V in one iteration, ``on`` falling 1.6 V in the next and ``openb`` jumping to 8.2 V, after which the hysteresis gates kicked ``sense`` to -7.9 V. At 1.2 V and -40 C the logic devices are barely on, so the logic nodes are as starved as the front end. With 200 fF on the logic and the hysteresis gates and 100 fF on ``sense`` the same deck finished (storage at 1.2 V after 9.6 ms), and so did a copy that also restored 390 fF and 200 fF on the driver (9.4 ms). The first is used.

   With the hysteresis gates driven by 1 um inverters from the logic, 3 of the 300 mismatch samples of ``offset`` (``make offset-mismatch``, seeds 64, 68 and 279) stopped with "timestep too small" at a trip, two at turn-on (2.13 ms) and one at turn-off (5.39 ms), while all 30 samples of the sign-off run finished. The Newton log of seed 64 showed ``openb`` and ``cmp`` swinging by 0.3 to 1.5 V between iterations at ns steps, as the hysteresis gates switched the leg within the output edge, before the bias block's nodes ran away. With 4 um inverters all three seeds finished, but a new 300-sample run stopped on seed 79 (2.18 ms). Seed 79 finished with 10 um inverters and with the old current-starved drive, and not with 390 fF on the hysteresis gates or on the logic instead. The 10 um inverters are used, but a 300-seed run with them stopped on seeds 273 and 282 (both at turn-on, near 2.2 ms). Their Newton log shows the step collapsing to fs on the ``cmp`` edge and then an internal node of a ``rhigh`` resistor in the bias block moving by 133 V in one iteration. The cause is not cured, and the two seeds are listed in ``signoff/pending``. All 30 seeds of the sign-off run finish.

Margins
-------

The margin work changed five things together: the comparator's designed capacitors, the fast-mode threshold, the bias current, and the widths of the bridge and the series switch. Each was tried first on the schematics with ``signoff sim`` of one bench (figures marked as schematic), and the whole circuit was then drawn again and run on its extraction. The final figures are those of the README's budget table.

Designed capacitors against the burst charge
   Every designed capacitor on a node that swings in a burst costs C times storage of vdd charge, and the 390 fF on ``decb`` and ``dec`` and 200 fF on the logic also slowed every internal edge, which set the slow turn-on delay. A split of the vdd pin into one supply a stage (``comparator_timing`` at ff_hot, schematic, slow mode, with the capacitors of the third row below and the new threshold and bias) put 1.8 pC of a burst in the second stage, 1.3 pC in the long-channel inverter after ``dec``, 1.3 pC in the switch's gate driver, 0.8 pC in its buffer, 0.8 pC in the NAND and 0.5 pC in each of the last inverter and the output stage, so shoot-through and designed capacitors share the charge. The trials, on the comparator's own bench and in whole-rectifier runs of ``efficiency_fast``, each with a Newton log where a run stopped:

   .. list-table::
      :header-rows: 1

      * - Capacitors
        - Slow turn-on, tt / ss_cold / ff_hot (``comparator_timing``)
        - Charge a burst, slow / fast, ff_hot (``comparator_timing``)
        - Whole-rectifier runs
      * - As drawn before: 200 fF on ``s1p`` and ``s2p``, 390 fF on ``decb`` and ``dec``, 100 fF on ``sense``, 200 fF on the logic and the hysteresis gates
        - 14.2 / 24.4 / 10.8 us
        - 22.2 / 19.5 pC
        - finished at every corner
      * - None
        - 5.2 / 6.6 / 3.7 us
        - 4.7 / 8.7 pC
        - ``efficiency_fast`` stopped at 2.97 ms (tt) and 4.98 ms (ff_hot), ``cold_start`` at tt and ff_hot
      * - 100 fF on the starved sources and outputs, 50 fF on the logic and the hysteresis gates, none on ``sense``
        - 6.6 / 9.7 / 5.2 us
        - 9.5 / 11.5 pC
        - ``efficiency_fast`` finished at tt (98.06 %) and ss_cold and stopped at 8.31 ms at ff_hot, where ``sense`` moved 0.33 V in one iteration and ``decb``, ``s1p`` (to 9.9 V) and ``dec`` followed; ``cold_start`` finished at every corner
      * - As above with 50 fF on ``sense`` and none on the logic or the hysteresis gates, with the new threshold and bias
        - not run
        - not run
        - ``efficiency_fast`` finished at ff_hot (98.20 %) and stopped at 13.98 ms at tt, where ``sense``, ``decb`` and ``s1p`` moved first and ``decb2``, driven by the long-channel inverter, went to 798 V
      * - 200 fF on the starved sources and outputs, 50 fF on ``sense``, 100 fF on ``decb2`` and the hysteresis gates, 50 fF on the rest of the logic, with the new threshold, bias and bridge and the 200 um switch
        -
        - fast 9.4 pC (``efficiency_fast``)
        - finished at tt (98.48 %) and ff_hot (98.57 %)
      * - As above with 100 fF on the starved outputs
        -
        - fast 8.0 pC (``efficiency_fast``)
        - finished at tt (98.49 %) and ff_hot (98.58 %)
      * - As above with 50 fF on ``decb2`` and the hysteresis gates (kept)
        - 13.5 / 17.2 / 11.1 us on the extraction (``make comparator-timing`` at 05174f4)
        - 13.2 / 8.9 pC on the extraction (same run)
        - finished at tt (98.49 %) and ff_hot (98.58 %), and ``cold_start`` and ``cold_start_low`` at ss_cold; on the extraction every bench of the sign-off run finished

   The rows up to the kept one are schematics, with the old threshold and bias where a row does not say otherwise. With the new threshold and bias and the first placement's capacitors, ``comparator_timing`` gave 7.1, 10.2 and 5.6 us of slow turn-on and 8.3 and 6.8 pC at ff_hot on the schematic, so the extraction roughly doubles the delays and adds half to the charge. The layout adds 76 fF on ``sense``, 28 fF on each of ``decb`` and ``dec`` and 15 to 31 fF on each logic node (the merged extraction at 05174f4). Two more cuts were run on the extraction alone, with each capacitor taken out of the schematic and the merged netlist together and not drawn: without the 50 fF on ``sense`` the slow turn-on came to 12.6, 15.9 and 10.4 us and the charge at ff_hot to 13.1 and 8.9 pC, and without the 50 fF on the logic and the hysteresis gates as well to 12.4, 15.1 and 10.3 us and 11.8 and 7.7 pC. Neither reaches the 10 us aim at tt and ss_cold, so the delay is set by the starved stages and by ``sense``'s own capacitance at the slow-mode bias, not by the designed capacitors that remain. Halving it would take about twice the slow-mode bias in the first stages and the input pair, which the 50 nA quiescent budget does not leave, and the schematic runs above show how close the remaining capacitors are to the ones the Newton iterates need.

   The starved sources stay near vdd, so their 200 fF costs little charge and bounds the first stage's Newton steps, and ``sense`` swings only a few hundred mV. Two changes of the stages themselves were tried on the comparator's bench and not kept: twice the second-stage pull-up (24 um) sped the turn-on by 0.05 us at tt but raised the charge at ff_hot to 8.6 and 7.5 pC, and the long-channel inverter at 20 um instead of 8 um slowed every edge (slow turn-on 7.8, 11.7 and 6.1 us) and raised the charge to 8.4 and 7.3 pC, because the next stage then draws the shoot-through.

Fast-mode threshold against the supply and the cold
   The threshold-cause runs put the fall at ss_cold on the 1.2 V supply and the cold, about half each. A probe of the branch currents at the trip (offset deck with an ammeter in each leg, schematic, no mismatch) showed where the supply term comes from. At 2.0 V the clamp on ``sense`` carries 5.6 nA of the 398 nA in the vrect-side input at tt and 7.8 nA of 317 nA at ss and 27 C, which adds 1.4 to 2.5 % to the vrect-side sink. At 1.2 V it carries 0.05 nA, because the first stage trips lower on the lower supply. That term is worth 0.5 to 0.85 mV at 2.0 V and nothing at 1.2 V. The temperature term is the slope n U_T of the pair, 46 mV at 27 C and 34 mV at -40 C from the same probe, times the logarithm of the sink ratio.

   Removing the clamp would lengthen the turn-off, so the ratio was raised instead, from 22:21 to 22:20, with six diode fingers so that the sink array stays at 57 units. That adds n U_T ln(21/20), about 1.7 mV at ss_cold and 2.2 mV at 27 C, and the designed threshold becomes 5 mV at 27 C. Without designed capacitors the probe gave 1.69 mV at ss_cold at 22:21 and 3.33 mV at 22:20 (5.76, 4.70 and 4.05 mV at ss with 27 C and 2.0 V, 27 C and 1.2 V, and -40 C and 2.0 V). With the kept capacitors the offset deck gives 4.87, 2.78 and 5.10 mV at tt, ss_cold and ff_hot and 6.06 mV at ff, 1.2 V and 85 C (schematic). A higher threshold opens the switch earlier in the tail of each fast-mode conduction and adds bursts there, which costs little charge each once the capacitors are cut.

Quiescent draw
   The slow-mode draw is the bias block and the comparator's slow legs, and the fast-mode draw adds 17 reference currents into both mirrors. First the bias output was halved to 10 nA, into two bias input fingers so that each finger still carries 5 nA, the fast leg went from 17 to 13 reference currents, and the six diode fingers cut every sink finger to a sixth of the reference: 60.35 nA slow and 0.387 uA fast at tt (``quiescent``, schematic). The bias core was then halved as well (see the bias reference): 45.90 nA and 0.360 uA (schematic).

Fast mode at ss_cold
   At ss_cold the fast-mode loss is mostly conduction through the bridge and the switch, at 47 uA of mean output on 1.2 V. With the capacitors cut, ``efficiency_fast`` gave 97.32 % at ss_cold (schematic). The bridge at twice its width gave 97.89 % and the switch at 300 um as well 98.21 % (schematic). The wider switch adds 0.16 pF of gate, about 0.5 pC a burst at 3.3 V.

Burst rate and run time
   The faster comparator overshoots less at closure, so each slow-mode burst delivers less charge and there are more of them. With the first capacitor trial the slow-mode bench at tt gave 97.68 % at 9,600 bursts a second (5,000 before) and a 30 mV drop at closure (47 mV before), and took 41 CPU minutes beside ten other runs. The CPU time of a slow-mode run is about 400 time points a burst, so it grew in proportion.

On the extraction
   The clean-clone ``.ci/run`` of 05174f4 gives 97.85, 97.96 and 97.32 % in slow mode and 98.56, 98.23 and 98.59 % in fast mode at tt, ss_cold and ff_hot (97.34, 97.50, 96.53 and 97.94, 97.13, 98.08 % before), 45.9 nA and 0.360 uA of quiescent draw at tt, and an offset of -3.35 to +2.88 mV about the designed 5 mV over 30 samples. Slow mode bursts 6,400, 3,800 and 9,800 times a second, and the burst charge is 4.09, 1.48 and 13.55 pC in slow mode and 3.58, 1.47 and 14.67 pC in fast mode, so ff_hot stays over the 2.5 pC/V aim in both modes. At ff_hot in fast mode the closures between the tail bursts are too short to read a closed draw, so that figure holds the comparator's closed-state draw as well. The median slow turn-on is 18.1, 29.4 and 10.9 us. At the band edges (``make band-edges`` at 05174f4) slow mode gives 94.94, 95.46 and 93.07 % at 20 Hz and fast mode 95.60, 96.43, 94.76 % at 200 Hz, every point above the former circuit's. On 30 mismatch seeds at ss_cold (``make reverse-mismatch`` at 05174f4) the thresholds have a mean of 2.54 mV and sigma 1.06 mV with none below zero, the reverse charge reaches 0.29 % at 1 kHz and 0.71 % at 2 kHz (1.62 % and 2.11 % before), and the seed with the lowest threshold (0.24 mV) still opens 4.07 and 7.33 us after the current reverses.

Layout
------

Tap ring corners
   The guard rings are four ``ntap1`` or ``ptap1`` strips. Abutted strips put their contacts 0.16 um apart, under the 0.18 um contact space, so the strips stop short of each other and Metal1 bridges each corner. A 0.3 um gap left the two pSD boxes closer than the 0.31 um of pSD.b, and bridges narrower than the strips' own Metal1 left notches under the 0.18 um of M1.b. The strips are now 0.4 um apart and each bridge spans exactly the Metal1 of the strips it joins (bridge), or reaches 0.4 um into each strip (series switch).

Well edges around the taps
   Inside ThickGateOx an ``ntap1`` needs 0.62 um of NWell around it (NW.e1). The series switch's wells first gave their ties 0.5 um, and now give them 0.8 um, with the gap before the ``xpull`` well widened to keep 2.6 um between wells on different nets. In the comparator, PMOS devices 0.5 um apart left their pSD boxes 0.14 um apart (pSD.b), and the NMOS row's ThickGateOx stopped 0.2 um short of the sink array's (TGO.e, 0.86 um). The devices are now 0.8 um apart and the two ThickGateOx rectangles overlap.

Drop bench of the cross-coupled bridge
   A first bench forced 3 mA between the terminals from a current source. The cross-coupled bridge settled with both terminals at 0.96 V, every device on and 5.3 mA flowing from vrect to vss at tt, and the forced current only unbalanced that state. The bench now drives the terminals from a floating source ramped past storage and reads the terminal voltage at which 3 mA reaches vrect.

Coupling onto the sense node
   In the first comparator layout the ``sense`` track ran 0.36 um from the ``gate`` and ``reffast`` tracks, with 27 fF and 23 fF of coupling, and the fast-mode turn-off threshold moved by -0.07, -0.28 and -0.05 mV at tt, ss_cold and ff_hot against the schematic. A vss track on each side of ``sense`` cut both couplings to 2 to 4 fF, and the shifts to -0.04, -0.18 and -0.03 mV. About 77 fF of wiring stays on ``sense``, mostly the Metal2 tracks to the 22 spread-out sink units.

Wire loads left out of a schematic block
   Each block loses its ``cparasitic`` wire loads when it is drawn. While the series switch was drawn but still simulated as a schematic, ``efficiency_fast`` at ss_cold had run 6.7 minutes of CPU without finishing when it was stopped, against 2.5 minutes once the switch was simulated from its extraction, which puts 64 fF on vout, 55 fF on vrect and 33 fF on the gate. A block's wire loads and its ``layout`` key therefore change in the same step.

One device a finger
   Magic writes every finger of a drawn array as its own device, 96 for the bridge and 127 for the comparator, against 4 and 41 in the schematics. With the bridge and switch extracted that way ``efficiency_fast`` at tt took 190 s of wall time against 87 s on the schematic. ``layout/fingers.py`` merges the fingers of one device back into one multi-finger device (summed width, ``ng`` set to the finger count, junction areas and perimeters summed on the side they face) and leaves out the dummies, and the merged netlists are what the sign-off runs simulate. signoff matches each merged netlist against the schematic and against Magic's wiring capacitance. With all three blocks merged the same run took 85 s.

Merge run on its own output
   ``signoff extract`` writes the project's own netlist where a configuration names one, so a second ``make layout`` merged the merged netlist, counted one finger a device and wrote ``ng=1`` for the 320 um bridge devices. The bridge drop at ss_cold read 186.3 mV instead of 180.0 mV. Magic's extraction now comes from a configuration that names no netlist of the project's (the extraction configuration under ``signoff/analog``), and the merge refuses any input that Magic did not write.

Thick oxide next to a tap
   In the bias reference the ThickGateOx rectangle of the NMOS row stopped 0.2 um short of the row's last substrate tie, below the 0.27 um of TGO.b. It now extends 0.5 um past that tie.

Extracted against schematic
   With all four blocks extracted, every row of the rectifier moved by less than a tenth of a point or a tenth of a millisecond against the schematic run (the README gives both). The largest shifts are the reverse charge in fast mode at ss_cold (0.24 to 0.27 %) and the turn-on delays, which grew by 0.7 to 1.1 us in fast mode and by 4 to 8 us in slow mode, so the closure drop rose by 5 to 8 mV and the peak switch current at ff_hot from 1.40 to 1.62 mA. The mean of the offset row's 30 samples fell from 2.87 to 2.31 mV, but the 300-seed means are 2.44 mV (schematic) and 2.46 mV (extracted), so that shift lies in the sample and not in the circuit. All 300 seeds finished on the extracted netlist, including the two (273 and 282) that stopped on the schematic.

   The comparator's own bench gives the delays on the extracted comparator (tabled in the comparator section above). A smaller designed capacitor on ``sense`` (30 fF instead of 100 fF), to make up for the 77 fF that the layout adds there, brought the fast turn-on at tt only from 2.14 to 2.01 us and at ss_cold from 3.52 to 3.34 us (``comparator_timing`` on a copy), so most of the extra delay lies elsewhere and the capacitor was kept.

Macro
-----

Placement
   The four blocks' bounding boxes add up to 42,250 um2, and a plain stack of the comparator, the bias reference and a row of bridge and switch came to about 189 by 241 um (45,500 um2) before any strap. The comparator's lower right corner is empty over 103 by 37 um, beside its three small sink arrays, so the bridge (in its guard ring) sits under that corner and partly in it, and the series switch fills the rest of it above the bridge's right half. The bias reference is turned over so that its ports face the comparator's. The macro comes to 208.22 by 210.26 um (43,780 um2, macro sign-off run in the clean-clone ``.ci/run`` of 78f5a99).

Metal5 beside the capacitor plates
   The first macro failed DRC once, on M5.f: the band of Metal5 tracks ran 0.5 um above the comparator's MIM bottom plates, and a Metal5 line wider than 5 um with more than 10 um of parallel run needs 0.6 um. The band now starts 0.8 um above the plates.

Block labels in the macro
   The blocks' own port labels are deleted from their copies in the macro, so that only the straps join the blocks and no two pieces of one name can be taken as one net. With the ibias strap left out (the macro's planted fault) LVS finds 44 nets against 43 and names ``ibias`` and the bias reference's ``copy`` net as unmatched.

Time-outs beside the rectifier's run
   In the first clean-clone ``.ci/run`` with the macro's configuration beside the rectifier's, the macro's fast-mode run at ff_hot was stopped at its 20-minute limit (12.5 minutes alone), and the rectifier's own ``efficiency_fast`` at ff_hot was still running after 31 minutes, against 13.4 minutes before the macro ran beside it. The block configurations had started on two cores each, so about 19 runs shared the 8 cores at first. Both fast-mode benches now have 40 minutes and the block configurations one core each. In the same run the ``model`` bench had not started after 31 minutes, although at tt it runs the slow-mode transistor deck and is one of the two longest runs. Listing it first in the configuration did not move it: in the next clean-clone run signoff still started it 17 minutes in, after the benches of the rows that come before ``model_agreement`` in the locked limits.

Fault builds that redraw the macro
   The series switch's planted fault was built with ``make layout``, which now redraws the macro as well. The patched 80 um switch has shorter busses, so the macro's vout strap no longer met the switch's vout bus, Magic's extraction of the macro failed LVS, and signoff counted the failed build as no catch. Each planted fault that changes one block now rebuilds that block alone (``make layout-series_switch``, ``make layout-comparator``).

Two fault builds at once
   In the clean-clone ``.ci/run`` of 0bf2ea2 the mode-leg fault's build (``make layout-comparator``) failed, which signoff counts as no catch: the kit's PCell library writes preprocessed modules under fixed names in the temporary folder and removes them once loaded, and the detector fault's build (``make layout-short_control``) loaded it at the same moment and removed ``ntap1_code_pre.py`` first. ``layout/kit.py`` now gives each script a temporary folder of its own before it loads the library. Three block scripts run at once then finished, and the comparator's and short control's GDS compared equal to the former ones with KLayout's layout diff.

LEF pins
   Magic reads the label datatype (10/25 and the like) as plain text, so ``lef write`` wrote no PIN until the script made the ports itself. ``port makeall`` also turned inner labels such as ``ngate`` of the bias reference into pins, which signoff's lef check refused, and ``port NAME make`` without an index ran for over ten minutes at full CPU in Magic 8.3.629 and was stopped. ``layout/lef.tcl`` now makes exactly the schematic's ports, each with its index, takes each port's direction from the cell's Verilog, and fails when a port has no label or the written LEF lacks a PIN. A Tcl error inside Magic exits 0, so the script catches every error and exits 1 itself.

The timer's bias beside the short's track
   In the macro the shorts ended early: the macro's ``macro_switch_only_fast`` in the clean-clone ``.ci/run`` of d9a21e7 gave t_short 1.96, 3.14 and 2.24 us at tt, ss_cold and ff_hot against 3.16, 4.37 and 3.85 us on the blocks' extractions, and at ff_hot the terminals were still 9.7 % of storage apart when the short ended, against the 5 % the one-shot must reach (ratio 1.828 against 1.911). ``ibias_short``, the gate of the timer's sink, ran on the Metal5 band next to ``short``'s track at 0.4 um, 19 fF between them against 133 fF to vss; a 1.6 ms trial of the macro at tt showed the gate kicked up by 30 mV at the short's rise and still 27 mV up 1.5 us later, held there by its nA mirror (10 and 7 mV on the blocks), so the sink drew more and the timer ran out sooner. Its track now lies 2 um further up, and the extracted coupling is 3.5 fF. The same 1.6 ms trial then gave 2.91 us at tt and 3.53 us at ff_hot, with the terminals 1 and 7 mV apart at the end and the gate 12 mV up 0.5 us after the rise.

Newton divergence in the macro
   In the clean-clone ``.ci/run`` of 3572d00, with KLU, ``macro_switch_only_fast`` at tt stopped on "timestep too small" at 10.55 ms, while ss_cold and ff_hot ran through (ratio 1.869 and 1.910, residual 0.10 and 0.22 %). A Newton log of that time point showed the detector's edge reaching the fire gate: within one time point's iterations ``fireb`` went to -16, -24 and -49 V, the stack node ``fire3`` to -14 V and ``heldorb`` to 10 V, although each of these nodes has its 50 fF. The same deck with the macro drawn before the previous entry ran through with KLU, and the new one ran through with Sparse, so the divergence lies on a knife edge of the iterates, not in the circuit's behaviour. The macro's switch-only deck ran on Sparse from then until the short control lost its fire gate (Switch-only mode, Idle short control); it now runs on KLU.

Switch-only mode
----------------

Short current from a clamp
   A resistance cannot hold the short between the corners (design review, R24), and a replica fed from a fixed current would need a supply pin in the short switch and a uA reference that starts within each short. The legs' gate is instead clamped by two diode-connected copies of the leg in series, behind 100 kohm of rhigh from ``short``. The clamp sits near two thresholds, so it follows the legs' own threshold. At tt and ff_hot it holds the legs near 32 mA, and at ss_cold it lies above the 1.2 V supply, so the gate rises to storage and the legs are fully on (16 mA). ``short_current`` on the extracted block with the bridge: 32.0, 16.1 and 31.7 mA, and the terminals below 5 % of storage 1.73, 2.34 and 2.68 us after the short rises, at tt, ss_cold and ff_hot. Narrower clamp devices (56 um) raise ff_hot to 34.6 mA and shorten its discharge to 2.46 us (schematic), which was not worth a redrawn block.

Bridge straps for the short's return
   At the first instant of a short, up to 19 mA of the return crosses the bridge's lower NMOS on the other terminal (``short_current`` at ff_hot), against busses sized for the 3 mA conduction peak. The bridge's vss bus now has Metal2 to Metal5 over 6 um, and its inp and inn busses have Metal4 and Metal5 plates of 10 um beside the Metal2, 23 to 24 um of metal counted over the layers, with Metal3 left to the gate risers and cross-coupling. In the macro the terminals leave beside the bridge on 7 um drops of Metal2, Metal4 and Metal5 (21 um), and Metal5 over the short switch joins its vss bus to the bridge's.

Floating stack nodes
   In the first trial of the short control (a block deck with ideal inputs) the one-shot latch set on a ``cmp`` edge, and in the next one the arming latch flipped in one time step. Nodes inside a series stack float while both of their devices are off. Every such node and every latch and gate output now has 50 fF, as the comparator's logic has.

Arming at the closure
   A detector still recovering from the rise of vrect fired at the closure itself, since ``cmp`` set the arming latch while ``det`` was still high. The latch is now set by a closure only once the detector has released (``cmp`` and not ``det``).

Slow detector edge
   The detector's long-channel inverter left ``det`` at mid level for about a microsecond, and the four-input gate after it set the one-shot latch half-way, so it rang. Two inverters square the edge.

Short at ready
   The arming latch can come up set, so the first trial shorted the transducer as soon as ``ready`` rose, with no closure before it. The latch is now held clear while ``ready`` or ``shorting`` is low.

Newton divergence in the logic
   The fast switch-only bench at tt stopped at 6.05 ms on "timestep too small". A Newton log of that point showed the detector's edge, the fire gate, the one-shot latch, the output and the arming latch all switching within one time step, with ``det`` jumping to 6 V and the latch nodes to tens of volts. With 2 um channels from the detector's buffer to the output stage the cascade spreads over several steps, and the bench runs to its end at every corner.

Quiescent draw with shorting low
   With ``shorting`` low the short control drew 376 nA at tt (a split-supply deck on the schematics), against the plain mode's 46 nA. Its sense node was held at vdd, and between conductions vrect sits near 0.6 V, so the drain of the vrect-side detector device was forward biased into its own well. The node is now held low, which reads as "fired" and cannot fire anything while ``en`` is low, and the mirror's gate is pulled low as well. The control then draws 0.36 nA.

Timer at 1.2 V in the cold
   The one-shot's timer discharges a node from vdd with a copy of the bias current and ends the short where an inverter trips. With two equal long-channel devices the inverter's output rose only once the node fell near 0.2 V at ss_cold, where a 1.2 V supply barely turns on the hv PMOS, so the short lasted 7.0 us (schematic) and 7.7 us (extracted) against 5 us. A second timer charged by a PMOS copy of the bias, its inverter tripping low in the cold, did not help, because at 1.2 V that inverter was as slow. A strong 1 um by 0.45 um pull-down against the weak pull-up sets the trip high where storage is large, and with nine sink fingers on 50 fF and the 2 um switch of the next entry the short lasts 3.23, 4.35 and 3.07 us at tt, ss_cold and ff_hot (``short_control`` configuration in the clean-clone ``.ci/run`` of d9a21e7).

Timer switch edge
   With the timer's switch at minimum length the fast switch-only bench stopped at the first short at ff_hot: a Newton log showed the sink's inner bulk node jumping on 998 iterations as the switch connected it to the timer. A 2 um switch turns on more slowly, and the bench runs through.

Redrawn comparator and bias reference
   When the ready gate's lower NMOS took its source to the new ``nandshort``, its drop became shorter, and the comparator's script placed the hysteresis-gate drivers after it 1.4 um further left, because each device is placed clear of the drops drawn before it. Nothing that the macro straps to moved. The new devices of both blocks sit at the ends of their rows, after every existing device. The bias block's first LVS failed on the capacitor on ``shortsrc``, which the schematic gained while the block was drawn, so every block script reads the schematic when it runs.

Precharge in the short switch's bench
   An ``sw`` element that charged the 20 nF and opened before the short stopped every run on "timestep too small" at the instant it opened. The precharge is a behavioural conductance ramped to zero over 10 ns.

Detector fault counted as no catch
   In the clean-clone ``.ci/run`` of 3572d00 signoff did not count the detector-polarity fault as caught: with no short in the window the measurement stopped with an error, every run of the patched copy gave no value, and signoff counts only a row that goes from pass to fail. A run without a short is a plain bridge, and its power figures stand, so the measurement now prints them and leaves out only the short's own figures, whose rows then get no value and fail. On that run's waves of the patched copy it gives a ratio of 0.978, 0.994 and 0.987 at tt, ss_cold and ff_hot, against at least 1.8.

Simulation time
   The clean-clone ``.ci/run`` of d9a21e7 was stopped at 115 minutes with ``efficiency_slow`` at ss_cold still running (about 60 minutes before the switch-only blocks), and CI's run of d4041b6 did not end within its 120 minutes. A Newton log of the first milliseconds of that deck showed two iterations a time point at ss_cold as at tt, but 25 ms of CPU a point against 3.6 ms at tt, and ``perf`` put four fifths of the CPU in ngspice's own code, not in the models. In 90-second trials at ss_cold, the deck without the short control (76 of the rectifier's 163 MOS devices) ran three times as far with ngspice's default Sparse solver, and the whole deck six times as far with KLU. In 150-second trials KLU ran ten to twenty times as far as Sparse at ss_cold (``efficiency_fast``, ``switch_only_fast``, the macro's switch-only bench) and about twice as far for the slow decks at tt. Whole runs with KLU gave the figures of the Sparse runs of d9a21e7 to four or five digits: ``efficiency_fast`` 98.5476, 98.225 and 98.5817 % at tt, ss_cold and ff_hot (98.5477, 98.225 and 98.5817), ``switch_only_fast`` ratio 1.88827, 1.86813 and 1.91098 (the same to five digits), and ``cold_start`` at tt 8.4902 ms (8.4902). ``efficiency_slow`` at ss_cold then finished in 24.9 minutes beside seven other runs, at 97.94 %. The whole slow decks at tt and ff_hot gained less than the trials promised: with KLU, beside four to seven other runs, ``efficiency_slow`` took 39.8 minutes at tt (97.8161 %, Sparse 97.8162 %) and 56.0 minutes at ff_hot (97.2571 % both), and the ``model`` bench at tt about 45 minutes (``model_agreement`` 0.0532 points), against 49 and 67 minutes with Sparse in the stopped run of d9a21e7, which had more runs beside them. There the time goes into the device equations, and the two switch-only blocks, idle with ``shorting`` low, cost about as much a time point as the rest of the rectifier (3.5 against 1.8 ms of CPU a point with and without them, at ss_cold with KLU and the Newton log, in 150-second trials). Every long transient deck now sets ``.option klu`` (the macro's switch-only deck only since the short control lost its fire gate, Idle short control); the model bench's noise deck does not, because KLU breaks ``.noise``.

The slow deck on a slower machine
   The clean-clone ``.ci/run`` of a91fca9, the circuit of 0bf2ea2, ran on a machine (8 cores, AMD EPYC at 2.0 GHz) that ran the same decks about half as fast as the one of 0bf2ea2's run: beside the other runs ``efficiency_fast`` took 20, 6 and 32 minutes at tt, ss_cold and ff_hot (9.8, 3.1 and 14.5) and ``efficiency_slow`` 92 minutes at tt and 60 at ss_cold (39.8 and 24.9), and the whole run 856 CPU minutes (434). ``efficiency_slow`` at ff_hot reached its 120-minute limit and was stopped, so that row failed. The slow deck is one ngspice run, so its minutes bound CI's whole time whatever the number of cores, and CI's own limit is also 120 minutes. Two trials on that machine, at nice 19 beside the end of that run, on the first 20 ms of the deck at ff_hot: ngspice's default reltol of 1e-3, set by a deck option after the configuration's 1e-4, stopped on "timestep too small" at 2.49 ms; a 2 us maximum step in place of 1 us took 954 s of CPU against 982 s, 3 % less, because the bursts, not the maximum step, set most of the 334,551 time points of a whole run. Neither is a remedy, and the slow deck's CPU at ff_hot (about 123 minutes there, 56 before) is open (``switch_only_ci`` in ``signoff/pending``); the switch-only blocks, idle with ``shorting`` low, account for about half of it (previous entry).

Where the CPU of a time point goes
   Trials on the machine of the previous entry, on d941680 with the extractions of the run of a91fca9, in scratch copies, with ``signoff sim`` or with ngspice run by hand on a deck that ``signoff sim`` wrote and with the start-up file that it writes (the removals below are measurements only, never the product). A ``perf`` profile (cpu-clock sampling, 56,812 samples) of the first 2 ms of ``efficiency_fast`` at tt on KLU put 47.7 % of the CPU in the kit's PSP103 model, 16.9 % in the maths library (pow, log and exp, which the model calls), 2.1 % in the resistor model and 30.0 % in ngspice itself, so the device equations take about two thirds and the CPU of a time point follows the number of MOS devices. The first 20 ms of ``efficiency_slow`` at tt, three runs side by side, took 542 s of CPU as drawn, and 316 s with the short control taken out and ``short`` tied to vss, at the same number of time points (79,380 against 79,582): the idle short control, 76 of the 163 MOS devices, accounts for 42 % of the CPU and adds no points. Replacing every ``cap_cmim`` by a plain capacitor of about its value gave 75,003 points and the same CPU (494 s against 489 s), so the capacitor's series resistor sets no time steps. A looser truncation tolerance trades points for robustness: ``trtol`` 30 (ngspice's default is 7) cut the 20 ms slow-mode run to 407 s and 53,752 points, but ``efficiency_fast`` and ``switch_only_fast`` at tt then stopped on "timestep too small" at 4.48 and 2.43 ms, the Newton hazard of design review R11; ``trtol`` 15 ran ``efficiency_fast`` at tt whole in 88,894 points against 111,328 and 724 s of CPU against 835 s, at 98.5466 % against 98.5476 % (reverse charge 0.196444 against 0.196207 %). A 13 % gain on a tolerance that fails at twice its value is not taken. So the slow-mode deck at ff_hot, about 123 CPU minutes on this machine and one ngspice run, can come within CI's 120 minutes only with about a third less CPU a run: a short control with a small fraction of its devices, or fewer bursts (design review R14, ``burst_budget``). The short control has since lost a third of its devices (Idle short control); fewer bursts are not built.

Cold-start decks ran past their figures
   ``cold_start`` and ``cold_start_low`` ran 120 ms, so that a start up to the rows' 100 ms limit is seen, but every figure is read within a few milliseconds of storage passing 1.2 V, and the rest only charged storage on towards V_P in bursts: at tt 107,880 of ``cold_start``'s 185,322 time points lie before 48.5 ms (run of a91fca9). The decks now pause when storage passes 1.2 V and end 40 ms (``cold_start``, whose curve is the datasheet's) or 20 ms (``cold_start_low``) later. A start that never passes 1.2 V still runs the whole 120 ms, and a closure more than 40 or 20 ms after the crossing is missing, so that the switching row fails rather than passes. ``signoff sim`` of both benches at tt, ss_cold and ff_hot, six runs side by side, gave every figure of the run of a91fca9 to the digit (``cold_start`` 8.4902, 9.5480 and 8.5296 ms to 1.2 V and 8.5406, 9.6721 and 8.5744 ms to switching; ``cold_start_low`` 13.657, 13.223 and 13.206 ms and 13.718, 13.296 and 13.254 ms) in 40.1 and 26.6 CPU minutes for the three runs of each. By its share of time points the whole ``cold_start`` deck would have taken about 69 CPU minutes; ``cold_start_low`` has no curve of the whole run to read its share from. In the clean-clone ``.ci/run`` of 00689f8, with the shortened decks, both rows gave these figures to the digit at every corner, and ``cold_start`` at tt took 8.8 minutes of wall time beside the other runs.

Idle short control
   With ``shorting`` low the short control does nothing, but ngspice evaluates each of its devices at every time point of every deck, and its 76 MOS devices, of the rectifier's 163, took 42 % of the CPU of the slow-mode deck (previous entries), which kept CI over its 120 minutes on the slower machine. The control now has 50. The mode buffer is gone, because the detector's bias switches take the ``mode`` pin itself, and so are the enable inverter, the inverse of ``cmp``, the four-input fire gate, and the one-shot latch with its done inverter. The arming latch is two complex gates, ``armedb`` = not(``cmp`` and ``detb``, or ``armed``) and ``armed`` = nor(``armedb``, ``timerb``, ``enb``), and it is cleared when the timer runs out rather than when the short rises. The short holds itself through ``heldorb`` = not(``full``, or ``armed`` and (``det`` or ``short``)) until then, so the end of the timer ends the short through two gates instead of four.

   In the first version the short followed the detector (``heldorb`` = not(``full``, or ``armed`` and ``det``)). On the extracted block the detector's output fell back for about a microsecond just after the short rose, and ``short_timing`` counted two shorts at tt and three at ff_hot. The short now holds itself. With that latch, ``switch_only_fast`` at tt stopped on KLU at 13.05 ms with "timestep too small", as the detector's edge reached the latch, while Sparse ran through with 29 shorts (hand runs of the deck that ``signoff sim`` wrote). With 50 fF on ``short``, the latch's output, as on every other latch node of the block, KLU ran through with 29 shorts of 2.85 to 2.90 us, and 100 fF gave the same. The timer's sink has a tenth finger, since with nine the short at ss_cold lasted 4.76 us of its 5 us on the extracted block. ``signoff run signoff/short_control.toml`` gives ``short_time`` 2.933, 4.237 and 3.509 us at tt, ss_cold and ff_hot (3.23, 4.35 and 3.07 us before).

   The first 10 ms of ``efficiency_slow`` at ff_hot, run by hand twice side by side on the deck that ``signoff sim`` wrote, with the former and the present extraction of the block, took 221 s and 181 s of CPU, 18 % less. The macro's switch-only deck now runs on KLU. ``signoff sim`` at tt, ss_cold and ff_hot, nine runs on the eight cores, gave these figures:

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - ss_cold
        - ff_hot
      * - ``switch_only_fast``, ratio
        - 1.8926 (1.888)
        - 1.8746 (1.868)
        - 1.913 (1.911)
      * - ``switch_only_fast``, t_short
        - 2.86 us (3.16)
        - 4.25 us (4.37)
        - 3.50 us (3.85)
      * - ``macro_switch_only_fast``, ratio
        - 1.8927
        - 1.8752
        - 1.9101
      * - ``macro_switch_only_fast``, minutes
        - 7.0
        - 2.4 (56.6 on Sparse)
        - 9.7
      * - ``efficiency_fast``
        - 98.55 % (98.55)
        - 98.226 % (98.225)
        - 98.585 % (98.582)

   The figures in parentheses are of the clean-clone ``.ci/run`` of 00689f8 (the macro's Sparse run at ss_cold in it). The same deck on KLU with the former control and the macro of 00689f8 stopped at 10.55 ms at tt, as in the clean-clone ``.ci/run`` of 3572d00 (Macro, Newton divergence in the macro), while ss_cold and ff_hot ran through (``signoff sim``).

   In the clean-clone ``.ci/run`` of 57fcd66, which has the present control, every configuration ended in SIGNOFF PASS after 43.9 minutes of wall time and 231 CPU minutes, against 74.2 and 402 for 00689f8. ``efficiency_slow`` at ff_hot took 35.6 minutes against 60.5, and the macro's spec 1,229 s against 4,125 s. Every locked row held at every corner, within 0.02 points of the former efficiencies and 0.08 ms of the former cold starts, and the quiescent current at tt came to 46.7 nA against 46.9 nA (README, CI time).

Slow deck on the trapezoidal rule
   On an earlier circuit a 10 ms slow-mode run at ff_hot had taken 176 s of CPU on the trapezoidal rule against 208 s on gear, with the same efficiency. ``signoff sim`` of ``efficiency_slow`` with ``.option method=trap`` in a scratch copy of the deck, on the circuit of 00689f8 (the former short control), stopped at ff_hot on "timestep too small" at 64.4 ms, so the decks keep gear.

Behavioural model
-----------------

Trip point lost after the noise analysis
   The ``model`` bench's noise deck computed the trip point in millivolts after ``setplot noise2``, where the dc sweep's vectors are out of scope, and ngspice stopped with ``RHS "1e3*trip" invalid``. The figure is now computed and printed right after the dc measurement.

Warnings taken for errors
   The ``model`` bench voided a run on any log line containing "failed". At ss_cold the comparator timing deck logs failed gmin and source stepping before its transient starts, which is a warning, so the bench stopped (run of 2026-12-22 in a copy, ``signoff run`` of the rectifier). It now voids a run only on lines that start with an error, or on "timestep too small". A failed measurement leaves its figure missing, and the bench fails on that. The fixed bench ran at every corner in the clean-clone ``.ci/run`` of 763ced1.

Benches over their time limits under load
   With the 300-sample offset run and a second model bench beside the whole rectifier run, ``efficiency_slow`` at ff_hot passed its 45 minutes and the ``model`` bench at tt its 40 (run of 2026-12-22 in a copy). In the clean-clone ``.ci/run`` of 763ced1, with the three runs of ``make sweep-check`` beside it, they took 42.0 and 33.9 minutes, and the model bench's slow-mode transistor deck alone took 1,835 s at tt. With nothing beside it, in the clean-clone ``.ci/run`` of 38b3293, they took 37.4 and 29.0 minutes. Both benches now have 60 minutes.

Where the model and the transistors differ
   The datasheet tables the model against the transistors at each corner's own points (clean-clone ``.ci/run``), at ten sweep points (``make sweep-check`` at b92786f, with the closed-state draw still read overdriven) and at the band edges (``make band-edges`` at f33e61a). In slow mode the two agree within 0.16 points at 100 Hz and 200 Hz at every corner, and at 20 Hz the model reads 0.50, 0.58 and 0.92 points high at tt, ss_cold and ff_hot. In fast mode the model reads high at every point: by 0.23, 0.29 and 0.25 points at 1 kHz, by 0.08 to 0.15 points at 2 kHz, and by 1.19 to 1.36 points at 200 Hz.

Closed-state draw read fully overdriven
   The ``model`` bench first read the fast-mode closed-state vdd draw from the comparator bench with vrect 150 mV above storage, where the comparator is fully switched, so it equalled the open draw (216 nA at tt), while ``efficiency_fast`` reads 532 nA with the switch closed at a drop of a few mV, inside the hysteresis band. The bench now runs a closed-state deck: vrect rises to 150 mV, which closes the switch, comes down to the switch's drop at the mean current that the model gives it while closed (231 uA and 8.1 mV at tt), and the draw is read there once the comparator has settled. It gives 531.8, 112.5 and 1,031.8 nA at tt, ss_cold and ff_hot, against 531.9, 112.4 and 1,032 nA read by ``efficiency_fast`` with the switch closed, and the model's fast-mode efficiency falls from 98.31 to 98.17 % at tt and from 98.45 to 98.33 % at ff_hot (97.42 % at ss_cold, where the two draws are equal) (``signoff sim`` of ``model`` at f921845; the clean-clone run gives the same).

What the rest of the gap is made of
   Against the waveforms of the same points, loss by loss (read from the waves that the band-edge and efficiency runs left and from the model's own tallies, with a short script that is not part of the tree: the input power, the vdd draw, the charge returned through vout, and the power lost between the terminals and vout, which is the input less storage times the vout current):

   * fast mode, 1 kHz, tt: the vdd draw (0.707 uW against 0.706 uW in the model), the returned charge (0.469 and 0.472 uW) and the closures (40 and 40 in the window) agree, and the remaining 0.23 points lie in the power path, where the transistors lose 2.79 uW of 160.7 uW and the model 2.21 uW of 159.3 uW. At ff_hot the path loses 6.55 uW against 4.87 uW.
   * fast mode, 200 Hz: the vdd draw and the returned charge agree within 8 %, and the path loses 1.34 uW against 0.89 uW at tt, 0.40 against 0.27 uW at ss_cold and 3.89 against 2.57 uW at ff_hot, so the path carries the whole gap. At tt and ff_hot the transistors and the model burst alike (16,000 and 18,000 closures a second against 18,000 and 17,860). At ss_cold the transistors close five times a half-cycle, once for most of the conduction and then four times as the current tapers, each opening at a trip that falls from 3.7 to 1.6 mV; the model closes 2.3 times (920 a second against 2,000), and the switch is closed 29 % of the time against 34 %.
   * slow mode, 20 Hz, tt: the path loses 0.081 uW against 0.057 uW of about 3.06 uW, most of the 0.50 points, and the vdd draw is 0.144 against 0.153 uW.
   * fast mode, 2 kHz, ss_cold: the model gives 0.31 % of reverse charge and the transistors 0.95 %. The transistors open the switch 8.4 us after the drop falls through zero, at a drop of -7.0 mV, while the model opens it 6.0 us after its 0.81 mV trip, about 4 us after the zero crossing, and the reverse charge grows with the square of that time.

   The model takes both delays from one burst edge of the comparator's bench at one slew (20 mV/us fast, 2 mV/us slow). At the band edges the drop moves far more slowly, and the transistors' median turn-on delays are longer: 4.6, 9.2 and 3.5 us in fast mode at 200 Hz against the bench's 2.14, 3.52 and 1.69 us, and 40.4 us in slow mode at 20 Hz and tt against 18.3 us. The turn-off at the end of a 2 kHz conduction is late for the same reason. That is consistent with the larger path loss, which is where each later closure dumps the transducer's capacitance from a larger drop, but the share of each term was not separated further. The model also holds the switch and the bridge as fixed resistances taken at 1 mA.

   The noise term is a ``.noise`` estimate at the slow-mode trip, not a periodic analysis.
