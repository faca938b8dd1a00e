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
