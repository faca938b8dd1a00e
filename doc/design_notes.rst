Design notes
============

Each entry records a failure met while the blocks were designed, its cause and the fix. Figures name the deck or bench that produced them. Figures marked as from a block testbench come from block-level decks that were run while the blocks were designed and are not among the committed benches.

Comparator
----------

Hysteresis switch kicks the sense node
   The device that connects the hysteresis leg injected its channel charge into the sense node, and when placed at the source of the leg also into the sink bias line. Each kick moved the trip point backwards and ``cmp`` chattered. The leg is now connected through a transmission gate driven by current-starved inverters, so the two channel charges cancel and the gate edges are slow, and a small latch current in the first stage holds the decision while the leg settles.

Input pair left weak inversion
   With a W/L of 2 the input pair ran in moderate inversion in fast mode, so the turn-off threshold at ff_hot came out at 19 mV instead of the 15.5 mV that the weak-inversion ratio predicts. The pair is now 20 um by 2 um in two fingers (W/L of 10), which restores the PTAT scaling (15.2 mV at ff_hot, 10.0 mV at ss_cold, from a block testbench).

Limiters on the sink bias line
   Pull-down limiters of the first stages mirrored from the sink bias line kicked that line on every transition and shifted the threshold for a while afterwards. The first stages are now limited on the pull-up side only, and the limiters of the hysteresis drivers are mirrored from ``ibias`` instead.

Narrow mirror devices carry less than their share
   The 0.5 um wide sink units mirror the 2 um wide input device at 0.72 of the intended quarter at tt (3.6 nA for 5 nA), and at 0.58 at ss_cold, because of the narrow-width threshold shift (block testbench). The comparator therefore runs below its planned bias, which lowers the quiescent current and slows it. The fix, units of the input device's width and a longer length, is not applied yet, so the turn-on delay at ss_cold (1.16 us fast, 10.03 us slow) and the slow turn-off delay at tt and ss_cold still miss their budgets (block testbench).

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
   The +13 mV turn-off threshold equals 370 uA through the 35 ohm switch at tt and 620 uA at ff_hot. The slow-mode peak current of 38 uA drops only 1.3 mV, so in slow mode the switch reopens as soon as it closes and toggles through the whole conduction. This is the toggling regime that the architecture budgets (at most 20,000 toggles a second and 10 pC a toggle). It is not a fault of the switch, but it sets the CPU time and the per-toggle loss of every slow-mode run.

Whole rectifier
---------------

Transient stops at the first comparator decision
   Every bench that lets the comparator make decisions with the rest of the rectifier attached stops with "timestep too small" within a few milliseconds (``efficiency_slow`` near 2 ms, ``efficiency_fast`` near 0.3 ms, ``cold_start`` near 4 ms, and 2 of the 30 mismatch samples of ``offset``, each at a trip). Fixing the pumped Schmitt nodes above cut the failing offset samples from 12 to 2 but did not remove the stops. The reported node is the first node of the deck, which points at a failed device evaluation rather than a slow node. The following were tried and none let a 10 ms slow-mode run finish: ``method=gear`` and ``trap``, ``maxord`` 1 and 2, ``reltol`` from 1e-6 to 5e-3, ``abstol``, ``vntol``, ``gmin``, ``itl4=100``, KLU, ``cshunt`` up to 10 fF, maximum steps from 0.2 us to 20 us, and removing the hysteresis leg, the first-stage latch, the Schmitt feedback, the well devices, the bridge or the bias block one at a time. Only ``rshunt`` of 1 Gohm or less on every node lets the run finish, and it adds 460 nA of quiescent current and stalls the comparator, so it cannot stand in a sign-off. In the ``offset`` bench with the switch driver replaced by 30 fF, 6 of 30 samples stopped. Removing the hysteresis transmission gate left 1, and removing it together with the first-stage latch left none, so the comparator's local positive feedback is the likely trigger. A comparator with a plain inverter chain and no hysteresis, driving a single-inverter switch driver, ran for 300 s of CPU without a stop, but it chatters at MHz rates and is far too slow for a 150 ms bench, and adding a directly switched hysteresis leg to it made the run crawl. Steering the hysteresis current between the two legs instead of switching it (18, 10 and 3 units, no latch) still stopped at the first decision, 1.98 ms into ``efficiency_slow`` at tt, and so did a comparator with plain, unstarved first and second stages and no latch (2.09 ms). The cause is not found yet. The efficiency, reverse-charge, cold-start and offset rows stay open on the pending list with this reason.
