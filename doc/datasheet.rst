======================================================
Active full-wave rectifier for IHP SG13G2: datasheet
======================================================

Overview
========

An active full-wave rectifier that harvests a piezoelectric transducer (a freight-wagon bearing's
vibration) into a storage capacitor of 1.2 to 3.3 V, which is also its supply. A cross-coupled
sg13_hv bridge converts the negative half-wave; one sg13_hv PMOS series switch with bulk switching
replaces the output diode; a continuous-time common-gate comparator with hysteresis closes the
switch while the rectified node is above storage and opens it at a designed turn-off threshold
(+13 mV slow, +2.5 mV fast); a beta-multiplier reference on rhigh biases the comparator at a slow
(20 to 200 Hz) or fast (200 Hz to 2 kHz) level chosen by the ``mode`` pin.

The IP has no clocked logic, so no logic bench, reset test or synthesis flow applies to it.

Block diagram
=============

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

Pins
====

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``inp``, ``inn``
     - analog in
     - transducer terminals
   * - ``vout``
     - analog out
     - rectified output, to the storage capacitor
   * - ``vdd``
     - supply
     - the storage node, the IP's supply (1.2 to 3.3 V)
   * - ``mode``
     - digital in
     - high: fast bias (200 Hz to 2 kHz); low: slow bias (20 to 200 Hz)
   * - ``vss``
     - ground
     - substrate and ground

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - storage (``vdd``, ``vout``)
     - 1.2 to 3.3 V, 2.0 V typical; 3.3 V is the sg13_hv rating
   * - temperature
     - -40 to 85 C
   * - transducer
     - I_P sin(2 pi f t), I_P = 2 pi f C_P V_P, C_P = 20 nF, R_P = 10 MOhm; V_P 1.5 times storage unless stated
   * - frequency
     - 20 to 200 Hz in slow mode, 200 Hz to 2 kHz in fast mode
   * - corners
     - tt at 2.0 V and 27 C, ss_cold at 1.2 V and -40 C, ff_hot at 3.3 V and 85 C

Electrical characteristics
==========================

Every row of the rectifier's sign-off configuration at every corner it names, from signoff's
``spec/values.csv`` of the run named below. The last column says which netlist each figure came
from: ``configured`` is the extracted netlist of the four drawn blocks, ``schematic`` the passive
bridge test cell, which is not drawn. The offset rows give the two ends of 3 sigma about the mean
of 30 samples. Rows whose figure is empty were not measured in that run.

.. include:: data/characteristics.rst

Items still open are printed by ``make pending`` (``signoff/pending``): among them every
comparator turn-on delay misses its budget, the vdd charge of a burst at ff_hot is over its
budget, and the terminals reach 3.37 V at ff_hot.

Behavioural model
=================

``rectifier/model.py`` integrates the transducer, the bridge's two drops, the switch's
on-resistance and the comparator's thresholds, offset, delays and input noise, stepping from one
event to the next in closed form, with the vdd charge of each burst and the quiescent draw of both
pins. Its parameters come from the ``model`` bench at each corner (block decks on the extracted
netlists). The noise term is an estimate: ngspice has no periodic noise analysis, so a ``.noise``
run of the comparator at its slow-mode trip point (383 uV rms integrated to 1 MHz at tt, an upper
bound) is divided by the slew of the sensed voltage at each crossing.

At tt, slow mode, 100 Hz, V_P 4.0 V, the model gives MODEL_TT against TRANSISTOR_TT for the
transistors on the extracted netlists (error ERROR_TT points, limit 3), in RUN_NAME. The model's
point against the transistor deck's, measured side by side in that run: MODEL_S s of CPU for the
model's slow-mode point, TRANSISTOR_S s for the transistor deck on one thread.

Sweep points checked against transistor runs, each corner's own point (V_P 1.5 times storage),
same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Model (%)
     - Transistors, extracted (%)
     - Difference (points)
CHECK_ROWS

No sweep point away from these has been checked against a transistor run
(``sweep_off_corner_check`` in ``signoff/pending``). The storage sweep holds each corner's
parameters, measured at that corner's storage, as storage moves.

Curves
======

Efficiency against V_P (from storage to three times storage), at 100 Hz slow and 1 kHz fast, the
corner's storage. Model, parameters from RUN_NAME (``make sweep``):

.. image:: efficiency_v_p.png

Efficiency against frequency, 20 Hz to 2 kHz (each mode's band and the band beyond), V_P 1.5 times
the corner's storage. Model, same parameters:

.. image:: efficiency_frequency.png

Efficiency against storage, 1.2 to 3.3 V, V_P 1.5 times storage. Model, same parameters:

.. image:: efficiency_storage.png

Cold start of storage and of the switch's gate from 0 V into 100 nF, no load, V_P 2.5 V, 100 Hz.
Extracted layout, ``cold_start`` bench of RUN_NAME (``make datasheet-plots``):

.. image:: cold_start.png

Fast-mode turn-off threshold over 300 mismatch samples at tt. Extracted layout, ``make
offset-mismatch`` of 2026-12-22 (``make datasheet-plots``):

.. image:: offset_histogram.png

Layouts (``make plots``), each block's drawn GDS:

.. image:: bridge_layout.png
.. image:: series_switch_layout.png
.. image:: comparator_layout.png
.. image:: bias_layout.png

Reproduction
============

``make record RUN_NAME="..."`` copies a finished ``signoff run signoff/rectifier.toml`` and a
``make offset-mismatch`` into ``doc/data``; ``make sweep`` runs the model from
``doc/data/model_parameters.csv`` and writes ``doc/data/sweep.csv`` and the efficiency plots;
``make datasheet-plots`` writes the cold-start and offset plots and the characteristics table.
Every file in ``doc/data`` names its generator and its run on its first lines.
