======================================================
Active full-wave rectifier for IHP SG13G2: datasheet
======================================================

Overview
========

The rectifier harvests a piezoelectric transducer on a freight-wagon bearing into a storage
capacitor of 1.2 to 3.3 V, which is also its supply. A cross-coupled sg13_hv bridge turns the
negative half-wave positive at ``vrect``, and one sg13_hv PMOS series switch with bulk switching
takes the place of the output diode. A continuous-time common-gate comparator closes the switch
while ``vrect`` is above storage and opens it at a designed turn-off threshold, just before the
current would reverse. The threshold is +13 mV in slow mode and +5 mV in fast mode. A
beta-multiplier reference on rhigh biases the comparator at a slow (20 to 200 Hz) or fast (200 Hz
to 2 kHz) level chosen by the ``mode`` pin. With the ``shorting`` pin high, a short switch and its
control short the transducer at the end of each conduction (switch-only mode), which doubles the
harvested power from the same transducer at V_P = 1.5 V_S.

The IP has no clocked logic, so no logic testbench, reset test or synthesis flow applies to it.
Every sign-off configuration of the IP, the macro's included, ends in SIGNOFF PASS (the clean-clone
``.ci/run`` of 78f5a99, whose rectifier figures equal those of 05174f4 tabled below). The switch-only blocks were added after that run. In the clean-clone ``.ci/run`` of 0bf2ea2, with the switch-only blocks, every row of every configuration passed and every locked row still holds at every corner with ``shorting`` low, but the rectifier's configuration ended in SIGNOFF FAIL on one planted fault's build, repaired since. The clean-clone ``.ci/run`` of a91fca9, the same circuit, caught both of the rectifier's planted faults and gave the same row figures where it measured them, but on a machine about half as fast its slow-mode run at ff_hot reached the 120-minute limit, so that configuration ended in SIGNOFF FAIL again. The clean-clone ``.ci/run`` of 00689f8, the same circuit, ended with every configuration in SIGNOFF PASS in 74.2 minutes on 8 cores and gave every row figure of the run of 0bf2ea2 to the digit; on a machine about half as fast its slow-mode run at ff_hot alone needed more than CI's 120 minutes. 57fcd66 made the short control a third smaller, and its clean-clone ``.ci/run`` ended with every configuration in SIGNOFF PASS in 43.9 minutes on 8 cores, every locked row holding at every corner with ``shorting`` low; the figures below are of that run (README, CI time). The project's own budgets and margin targets that are not yet met are listed under Open items.

::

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

While the transducer is below storage no current flows. Once ``vrect`` passes storage by the
turn-on threshold the switch closes, and it opens again when its drop falls below the turn-off
threshold. At low current the drop never reaches the turn-on threshold, so the switch closes in
bursts between the two thresholds. This is the normal slow-mode operation. From 0 V the comparator
is unpowered and a weak pull holds the switch as a diode-connected PMOS, so storage charges
passively until the reference is ready and the comparator takes over.

Pins
====

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - ``inp``, ``inn``
     - analog in
     - -0.7 V to ``vout`` + 0.7 V
     - transducer terminals
   * - ``vout``
     - power out
     - 0 to 3.3 V
     - series switch drain, tied to storage outside the IP
   * - ``vdd``
     - supply
     - 0 to 3.3 V
     - supply of the comparator, reference and driver, tied to storage outside the IP
   * - ``mode``
     - digital in
     - ``vss`` or ``vdd``
     - low selects slow mode (20 to 200 Hz), high selects fast mode (200 Hz to 2 kHz)
   * - ``shorting``
     - digital in
     - ``vss`` or ``vdd``
     - high shorts the transducer at the end of each conduction (switch-only mode), in either bias mode; low is the plain rectifier
   * - ``vss``
     - ground
     - 0 V
     - ground and substrate

``vout`` and ``vdd`` are separate pins on the same storage net. The quiescent current is the sum of
both, because the comparator's vout-side leg draws its bias through ``vout``.

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - storage (``vdd``, ``vout``)
     - 1.2 to 3.3 V, 2.0 V typical
   * - temperature
     - -40 to 85 C
   * - transducer
     - I_P sin(2 pi f t) with I_P = 2 pi f C_P V_P, in parallel with C_P = 20 nF and R_P = 10 Mohm
   * - V_P
     - 1.5 times storage unless stated
   * - frequency
     - 20 to 200 Hz in slow mode, 200 Hz to 2 kHz in fast mode
   * - sign-off corners
     - tt at 2.0 V and 27 C, ss_cold (ss, worst-case passives) at 1.2 V and -40 C, ff_hot (ff, best-case passives) at 3.3 V and 85 C

Every device is sg13_hv, rated at 3.3 V. At 3.3 V storage and ff_hot the terminals reach 3.36 V
during the overshoot at each closure (efficiency benches, extracted).

Electrical characteristics
==========================

The table gives every row of the rectifier's sign-off configuration at every corner it names,
from signoff's ``spec/values.csv`` of the sign-off run that ``.ci/run`` made in a fresh clone of
57fcd66, on the extracted blocks with ``shorting`` low. Min, Typ and Max are the
least value, the tt value and the greatest value over the corners. The last column names the
netlist: ``configured`` is the extraction of the six drawn blocks with their fingers merged, and
``schematic`` is the passive bridge, a test cell that is not drawn. The offset row's two values at
tt are the ends of 3 sigma about the mean of 30 mismatch samples. The ``model_efficiency`` rows are
the behavioural model's figures, with its parameters from block decks at each corner.

.. include:: data/characteristics.rst

Switch-only mode
================

With ``shorting`` high the short control detects the end of each conduction, once ``vrect`` has
fallen 46 mV (n Ut ln 4 at tt) below ``vout`` after a closure of the series switch, and holds
``short`` high for 2.9 to 4.3 us (clean-clone ``.ci/run`` of 57fcd66). The short switch's two 560 um legs then empty the transducer
capacitance into ``vss`` at a current that a two-threshold clamp on their gate holds near 32 mA at
tt and ff_hot (16 mA at ss_cold, where the legs are fully on), so C_P restarts each half-cycle from
zero. The short never rises while ``cmp`` is high, and the comparator holds ``cmp`` low while the
short is high. The ideal output is 2 C_P f V_S (2 V_P - V_S), twice the ideal full bridge's
4 C_P f V_S (V_P - V_S) at V_P = 1.5 V_S, and the ideal efficiency (4 V_P - 2 V_S) / (4 V_P - V_S)
is 80 % there, because each short dissipates 1/2 C_P V_S^2.

Both modes at 1 kHz, fast mode, V_P 1.5 times storage, on the extracted blocks, from the fast-mode
efficiency bench with ``shorting`` low and the fast switch-only bench with it high
(``make record``). The plain mode's ratio is its output over the ideal full bridge's at the
corner's storage. t_short is the median width of the short, the residual is the largest
\|v(inp, inn)\| at the end of a short, and the detector's delay runs from ``vrect`` falling through
the designed threshold (scaled with absolute temperature) to the short's rise.

.. include:: data/modes.rst

Slow mode, 100 Hz, V_P 1.5 times storage, 70 ms with five cycles measured after two, on the
extracted blocks: the sign-off run takes it at tt, and ``make switch-only-corners`` at every corner
(``doc/data/switch_only_corners.csv``, ``make switch-only-corners`` of 57fcd66):

.. list-table::
   :header-rows: 1

   * - Corner
     - Output
     - Over the ideal full bridge
     - Efficiency
     - Reverse charge
     - Bursts a second
     - t_short
     - Peak short current
     - Detector delay
   * - tt
     - 29.62 uW
     - 1.852
     - 79.23 %
     - 0.092 %
     - 11,400
     - 2.88 us
     - 31.0 mA
     - 129 us
   * - ss_cold
     - 10.82 uW
     - 1.879
     - 80.08 %
     - 0.073 %
     - 6,400
     - 4.28 us
     - 15.1 mA
     - 158 us
   * - ff_hot
     - 81.19 uW
     - 1.864
     - 78.62 %
     - 0.102 %
     - 17,400
     - 3.64 us
     - 30.0 mA
     - 121 us

One short at tt, fast mode: the terminal voltage, ``vrect``, ``short`` and the legs' gate, and the
terminal current (``make datasheet-plots``):

.. image:: short_waveform.png

In fast mode the detector fires 20 to 30 us after ``vrect`` crosses its threshold (121 to 158 us
in slow mode at 100 Hz), when the terminal has fallen by about 100 to 140 mV at 1 kHz, and that fall is charge the transducer gives up before the short. The far
terminal falls up to 0.18 V below ``vss`` at the first instant of a short, through the bridge's
lower NMOS, which carries up to 19 mA of the return at ff_hot (``short_current`` bench of the short
switch's configuration).

**Condition of use.** With ``shorting`` high and a light load, storage climbs towards 2 V_P. Until
a storage guard exists, the system must hold storage within 3.3 V while ``shorting`` is high, by a
shunt on storage or a load that draws at least the harvested power, or keep ``shorting`` low
while storage is near 3.3 V (design review R23). In the plain mode storage charges towards V_P, so
the same holds above V_P = 3.3 V. The short control's ``full`` input, which holds the short closed
for such a guard, is tied low in the macro.

Behavioural model
=================

``rectifier/model.py`` steps the transducer, the bridge's two drops, the switch's on-resistance and
the comparator from one event to the next in closed form. The comparator is held as turn-on and
turn-off thresholds with offset, turn-on and turn-off delays, and input noise turned into timing
error. The vdd charge of each burst and the quiescent draw of both pins complete the power
balance. The ``model`` bench of the sign-off run measures every parameter at each corner on the
extracted blocks and prints it with the model's efficiency. The fast-mode closed-state draw comes
from a deck that closes the switch and then holds vrect at the switch's drop at the mean current
that the model gives the closed switch, inside the comparator's hysteresis band, as in conduction.

The noise term is an estimate. ngspice has no periodic noise analysis, so the input noise of a
``.noise`` run of the comparator at its slow-mode trip point (integrated to 1 MHz, an upper bound)
is divided by the slew of the sensed voltage at each crossing.

The table holds the model against transistor runs at each corner's own points (the sign-off run
of 57fcd66) and at the checked sweep points (``make sweep-check`` at b92786f). The sweep-check
points are of the former circuit, before the margin work of the design notes, and predate the
closed-state deck of the ``model`` bench, so their fast-mode model figures take the closed-state
draw fully overdriven. They were not run again on the present circuit. The band-edge table below
is of the present circuit.

.. include:: data/model_checks.rst

At the corners' own points the model reads 0.04, 0.16 and 0.33 points high in slow mode and
0.13, 0.16 and 0.16 points high in fast mode at tt, ss_cold and ff_hot (the sign-off run of 57fcd66). At the band edges it reads high at the lower edges (0.43 to 1.09 points at 20 Hz and 0.65, 0.58, 0.79 points in fast mode at 200 Hz) and lies within 0.16 points at the upper edges.

One efficiency point of the model took 0.94 s of CPU in slow mode and 0.31 s in fast mode at tt,
against 2,471 s for the slow-mode transistor deck on one thread beside other runs, both in the
sign-off run of 05174f4.

Band edges
==========

Each mode at the edges of its band, 20 and 200 Hz in slow mode and 200 Hz and 2 kHz in fast mode,
V_P 1.5 times the corner's storage, at every corner on the extracted netlists (``make band-edges`` at
05174f4).
Each transistor run is the committed efficiency deck of its mode with the transducer moved, measured
as the efficiency benches measure it, and the model runs beside it on parameters from the same
block decks as the ``model`` bench. CPU time and peak memory are those of the one ngspice run.

.. include:: data/band_edges.rst

Slow mode at 20 Hz gives 94.94, 95.46 and 93.07 % at tt, ss_cold and ff_hot, because the output falls with frequency while the quiescent draw stays, and fast mode at 200 Hz gives 95.60, 96.43, 94.76 % with 20,400, 10,400 and 28,800 bursts a second. Below the 95 % aim: slow mode at 20 Hz at ff_hot, 93.07 %; fast mode at 200 Hz at ff_hot, 94.76 %; slow mode at 20 Hz at tt, 94.94 %. At the upper edges (slow 200 Hz, fast 2 kHz) every corner gives 97.37 % or more. The model reads high at the lower edges, by 0.43 to 1.09 points at 20 Hz and by 0.65, 0.58, 0.79 points at fast 200 Hz. Every point is above the former circuit's (f33e61a).

Fast mode under mismatch at ss_cold
===================================

``efficiency_fast`` at 1 and 2 kHz on 30 mismatch seeds at ss_cold, each with the turn-off
threshold of its own comparator, read from the offset deck with its cells in the rectifier's order
(the kit draws mismatch in netlist order). The turn-off is timed from the drop's zero crossing,
negative where the switch opens before the current reverses (``make reverse-mismatch`` at 05174f4),
in order of threshold.

.. include:: data/reverse_mismatch.rst

The threshold of these 30 comparators has a mean of 2.54 mV and sigma 1.06 mV at ss_cold, from
0.24 to 4.87 mV, so none lies below zero. The reverse charge reaches 0.29 % at 1 kHz and 0.71 % at
2 kHz, against the 3 % limit of the fast-mode reverse-charge row at its own point and the 1 % aim,
and the efficiency moves by less than 0.2 points over the seeds. The latest turn-off is that of the
seed with the lowest threshold, 4.07 us late at 1 kHz and 7.33 us late at 2 kHz. Seeds 1 to 5 were
run again by ``signoff sim --samples 5`` after their first runs timed out on the loaded machine.

Fast-mode threshold by condition
================================

The fast-mode turn-off threshold from the offset deck with no mismatch, at each corner and with one
of temperature, process and supply moved at a time, with the reference block as drawn and replaced
by an ideal 10 nA or 37 nA (``make threshold-causes`` at 98e40c4). These are figures of the former
circuit, with its 2.5 mV design and 20 nA reference, and they set the margin work of the design
notes. The run was not repeated on the present circuit.

.. include:: data/threshold_causes.rst

Macro
=====

The IP is delivered as one hard macro, cell ``rectifier``, of 212.95 by 271.35 um (57,763 um2, ``rectifier.area_um2`` of ``signoff run signoff/macro.toml`` in the clean-clone ``.ci/run`` of 57fcd66; 64,667 um2 with the former short control and 43,780 um2 before the switch-only blocks;
pins as ``make lef`` wrote them), with its LEF abstract written by Magic from the macro's GDS
(``make lef``) and a port-only Verilog module, ``cells/rectifier.v``. The short switch lies on the
bottom edge, and its plates there are the transducer pins. The bridge sits in a ptap guard ring
above it, the short control in the lower left corner, the series switch above the bridge, the
comparator above them and the bias reference on top.

.. image:: rectifier_layout.png

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Metal
     - Edge
     - Position (um from the lower left corner)
     - Width (um)
   * - ``inp``
     - inout
     - Metal3
     - bottom
     - x 93.55 to 187.41
     - 93.86
   * - ``inn``
     - inout
     - Metal4
     - bottom
     - x 93.55 to 187.41
     - 93.86
   * - ``vss``
     - inout, ground
     - Metal5
     - bottom
     - x 92.25 to 188.63
     - 96.38
   * - ``vout``
     - inout
     - Metal4
     - right
     - y 75.23 to 79.83
     - 4.6
   * - ``vdd``
     - inout, power
     - Metal5
     - right
     - y 172.72 to 173.72
     - 1.0
   * - ``mode``
     - input
     - Metal5
     - right
     - y 178.12 to 178.52
     - 0.4
   * - ``shorting``
     - input
     - Metal5
     - right
     - y 178.92 to 179.32
     - 0.4

``inp``, ``inn`` and ``vss`` lie one over the other along the bottom edge and carry the short's
peak of up to 40 mA as well as the 3 mA conduction peak, so each must be wired with at least 40 um
of metal. ``vout`` carries the 3 mA peak and needs at least 3 um. ``vout`` and ``vdd`` are both
tied to storage outside the macro. The abstract obstructs Metal1 to TopMetal1 over the whole
macro, and TopMetal2 must carry no switching net over the comparator, which fills the middle of
the macro.

``vss`` is also the substrate and must be the chip's substrate ground. During a cold start the
bridge's terminals fall a diode drop below ``vss``, and during a short the far terminal falls up
to 0.18 V below it, so their body diodes inject into the substrate. The guard rings collect that
current near the bridge and the short switch, and no n-well or substrate-sensitive circuit of the
chip should lie next to the bottom edge between x = 86 and 213 um unless it has a guard ring of
its own. The bias reference's and the short control's n-wells reach the left edge, so a
neighbouring n-well on another net needs the kit's well spacing from that edge.

The macro's own rows are fast-mode efficiency at 1 kHz with ``shorting`` low and the switch-only
mode's output at 1 kHz over the ideal full bridge's, V_P 1.5 times storage, both simulated on the
macro's flat extraction (``signoff/macro.toml``). The first is set beside the same row on the
blocks' extractions, and the second table gives the wiring capacitance that the macro's straps add
on its main nets over the blocks' own extractions.

.. include:: data/macro.rst

Curves
======

Efficiency against V_P, from 1.1 to 3 times storage, at 100 Hz in slow mode and 1 kHz in fast
mode, with the corner's storage. Model, with each corner's parameters from the sign-off run
(``make sweep``):

.. image:: efficiency_v_p.png

Efficiency against frequency from 20 Hz to 2 kHz, each mode over its own band and the other's,
with V_P 1.5 times the corner's storage. Model, same parameters:

.. image:: efficiency_frequency.png

Efficiency against storage from 1.2 to 3.3 V, with V_P 1.5 times storage. Model, same parameters.
Each corner's parameters are measured at that corner's own storage and held as storage moves, so
this curve is an estimate away from that point:

.. image:: efficiency_storage.png

Cold start of storage and of the switch's gate from 0 V into 100 nF, no load, V_P 2.5 V, 100 Hz.
Extracted layout, ``cold_start`` bench of the clean-clone ``.ci/run`` of 57fcd66 (``make
datasheet-plots``). The bench ends 40 ms after storage passes 1.2 V, where storage has reached
2.419, 2.411 and 2.390 V at tt, ss_cold and ff_hot, 2.5, 3.0 and 3.6 % below the 2.482, 2.485 and
2.479 V that the run of 0bf2ea2, which ran the whole 120 ms, reached at its end:

.. image:: cold_start.png

Fast-mode turn-off threshold over 300 mismatch samples at tt, every one of which finished, on the
former circuit with its 2.5 mV design. Extracted layout, ``make offset-mismatch`` at b92786f
(``make datasheet-plots``). The 300 samples were not run again on the present circuit, whose 30
samples in the sign-off run give a mean of 4.77 mV against the 5 mV design:

.. image:: offset_histogram.png

Layouts of the six drawn blocks, placed in the macro above (``make plots``):

.. image:: bridge_layout.png
.. image:: series_switch_layout.png
.. image:: comparator_layout.png
.. image:: bias_layout.png
.. image:: short_switch_layout.png
.. image:: short_control_layout.png

Open items
==========

Every row of the specification is met at every corner that it names. The project's own budgets and margin targets that are not yet met are listed in ``signoff/pending`` and printed by ``make pending``. The slow turn-on delay has a median of 18.1, 29.4 and 10.9 us against 10 us, and every fast turn-on exceeds 1 us on the comparator's bench. The vdd charge of a burst at ff_hot is 13.55 pC in slow mode and 14.67 pC in fast mode, over 2.5 pC per volt of storage, and fast mode at ff_hot bursts 24,000 times a second. Slow mode at 100 Hz gives 97.27 % at ff_hot against the 97.5 % aim (the clean-clone ``.ci/run`` of 57fcd66). Below the 95 % aim at the band edges: slow mode at 20 Hz at ff_hot, 93.07 %; fast mode at 200 Hz at ff_hot, 94.76 %; slow mode at 20 Hz at tt, 94.94 %. The model reads more than 0.5 points high at slow mode at 20 Hz at ff_hot, +1.09 points; fast mode at 200 Hz at ff_hot, +0.79 points; fast mode at 200 Hz at tt, +0.65 points; slow mode at 20 Hz at ss_cold, +0.60 points; fast mode at 200 Hz at ss_cold, +0.58 points. Under mismatch at ss_cold the latest of 30 seeds turns off 4.07 us (1 kHz) and 7.33 us (2 kHz) after the current reverses, against 2 us. The terminals reach 3.36 V at ff_hot, above the 3.3 V rating. Before ``ready`` rises at ff_hot the switch's gate sits up to 0.29 V below storage, with no charge returned through ``vout``. The switch leaks 3.3 nA in reverse at ff_hot. The model's storage sweep is not checked against transistors away from each corner's own storage, and several characterisation runs are of the former circuit. The whole ``.ci/run`` takes longer than its 30-minute aim (43.9 minutes in the clean-clone run of 57fcd66, set by the slow-mode bench at ff_hot and the faults after it), and whether it ends within CI's 120 minutes on a machine about half as fast has not been run. The detector's threshold under mismatch has no bench. The storage guard is not built, so the condition of use of the switch-only mode stands.

Reproduction
============

.. list-table::
   :header-rows: 1

   * - Command
     - What it writes
   * - ``make record RUN_NAME="..."``
     - ``doc/data/values.csv``, ``model_parameters.csv``, the cold-start curves, one short at tt (``short_tt.csv``) and both modes at 1 kHz (``modes.csv``) from a finished ``signoff run signoff/rectifier.toml``
   * - ``make record-switch-only-corners RUN_NAME="..."``
     - ``doc/data/switch_only_corners.csv`` from ``make switch-only-corners``
   * - ``make record-offset RUN_NAME="..."``
     - ``doc/data/offset_samples.csv`` from ``make offset-mismatch``
   * - ``make record-sweep-check RUN_NAME="..."``
     - ``doc/data/sweep_check.csv`` from ``make sweep-check``
   * - ``make sweep``
     - ``doc/data/sweep.csv`` and the three efficiency plots, from ``doc/data/model_parameters.csv``
   * - ``make record-band-edges RUN_NAME="..."``
     - ``doc/data/band_edges.csv`` from ``make band-edges``
   * - ``make record-reverse-mismatch RUN_NAME="..."``
     - ``doc/data/reverse_mismatch.csv`` from ``make reverse-mismatch``
   * - ``make record-threshold-causes RUN_NAME="..."``
     - ``doc/data/threshold_causes.csv`` from ``make threshold-causes``
   * - ``make record-macro RUN_NAME="..."``
     - ``doc/data/macro_values.csv`` and ``macro_wiring.csv`` from a finished ``signoff run signoff/macro.toml`` and the blocks' merged extractions in ``build/merged``
   * - ``make datasheet-plots``
     - the cold-start, short and offset plots and the generated tables ``characteristics.rst``, ``model_checks.rst``, ``band_edges.rst``, ``reverse_mismatch.rst``, ``threshold_causes.rst``, ``macro.rst`` and ``modes.rst`` in ``doc/data``

Every file in ``doc/data`` names its generator and its run on its first lines.
