Crossings
=========

The sign-off corners move every range of the specification together. ss_cold takes slow MOS devices, 1.2 V storage, -40 C and worst-case passives, and ff_hot takes fast devices, 3.3 V, 85 C and best-case passives. The specification's ranges (storage 1.2 to 3.3 V, -40 to 85 C, and the PDK's process and passive corners) also meet in combinations that neither corner reaches. The crossings are four of those combinations, at which the shortest bench of each block is run. They are not part of the sign-off and CI does not run them.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Storage
     - Temperature
     - Resistors, capacitors, HBT
     - Case covered
   * - slow_cold
     - ss
     - 1.2 V
     - -40 C
     - wcs
     - Equal to the locked ss_cold. It is kept so that the table is complete.
   * - fast_hot_low
     - ff
     - 1.2 V
     - 85 C
     - bcs
     - Fast and hot devices at the lowest storage voltage
   * - ss_best_passives
     - ss
     - 1.2 V
     - -40 C
     - bcs
     - Slow devices against best-case resistors and capacitors
   * - ff_worst_passives
     - ff
     - 3.3 V
     - 85 C
     - wcs
     - Fast devices against worst-case resistors and capacitors

Benches
-------

Each block is run through its shortest bench from the sign-off configuration, with the same deck, post script and time limit.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Run time in the run below
   * - comparator
     - ``offset``, nominal (no mismatch samples), and ``quiescent``
     - 0.1 min and 0.7 to 1.0 min
   * - bias
     - ``bias_start``
     - 0.7 to 0.9 min
   * - passive_bridge
     - ``passive_bridge``
     - under 0.1 min
   * - bridge, series_switch
     - ``efficiency_fast``, the shortest bench in which both carry the rectified current at the corner's storage voltage
     - 0.8 to 1.8 min

Configuration
-------------

``crossings/rectifier.toml`` includes the locked limits, so the kind, the PDK, the sign-off corners and every specification row come from the specification itself. The file adds the four crossings and the five benches, and repeats the library and SPICE options of the sign-off configuration. Its name is ``crossings``, so that a plain ``signoff sim`` on it never empties ``build/signoff/rectifier/``. It names no file outside the project. The configuration serves ``signoff sim`` only and is not meant for ``signoff run``, since it holds no bench for the slow-mode efficiency, cold start and model rows.

Note that ``signoff sim --corner`` judges every row at the named corner, also the rows that the specification holds at tt alone, and prints "met" or "missed" for them in each run's log. Those lines are not verdicts of the specification. The tables below give each limit as the specification states it.

Running
-------

``make crossings`` runs ``crossings/run.py`` from the project's root. The script runs every bench at every crossing through ``signoff sim`` with ``--samples 0`` and ``-j 1``. At most three runs are started at a time, and each ngspice run uses one thread. Each run writes into its own folder ``build/crossings/BENCH/CORNER/`` (through ``--out``), and the printed output of each run is kept in ``build/crossings/BENCH/CORNER.log``. The folder ``build/crossings/`` is emptied at the start.

Every printed figure is collected into ``build/crossings/results.csv``, with the columns below. A run that stops or prints no figure is recorded as failed with the reason that signoff gives, and the target then exits with an error. The script sets no time limit of its own. Only the bench's ``minutes`` applies, through signoff.

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - bench, corner
     - the run
   * - figure, value
     - one printed figure, as signoff prints it (five significant digits)
   * - status
     - ``ran`` or ``failed``
   * - note
     - wall time of the run, or the reason for a failure

Results
-------

The figures come from one run of ``make crossings`` on the tree as committed with this page, on the schematics with estimated wire loads. All 20 runs gave figures and none stopped. The run took 3.9 minutes of wall time on three cores.

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification limit
     - slow_cold
     - fast_hot_low
     - ss_best_passives
     - ff_worst_passives
   * - Efficiency, fast mode, 1 kHz (``efficiency_pct``)
     - at least 65 %, every corner
     - 97.16 %
     - 95.16 %
     - 96.60 %
     - 98.62 %
   * - Reverse charge, fast mode (``reverse_charge_pct``)
     - at most 3 %, every corner
     - 0.24 %
     - 0.97 %
     - 0.41 %
     - 0.20 %
   * - Quiescent current, slow mode (``slow_na``)
     - at most 150 nA, at 2.0 V and tt only
     - 37.9 nA
     - 137.1 nA
     - 65.6 nA
     - 85.7 nA
   * - Quiescent current, fast mode (``fast_ua``)
     - at most 1.2 uA, at 2.0 V and tt only
     - 0.297 uA
     - 1.058 uA
     - 0.510 uA
     - 0.647 uA
   * - Passive bridge against the formula (``error_pct``)
     - at most 10 %, at 2.0 V, V_P 4.0 V, 100 Hz and tt only
     - 3.18 %
     - 1.15 %
     - 3.18 %
     - 1.15 %
   * - Bias start-up after 10 ms and 1 s ramps (``settle_ms``)
     - at most 1 ms, every corner
     - 0 ms
     - 0 ms
     - 0 ms
     - 0 ms
   * - Comparator offset, nominal (``offset_mv``)
     - within 8 mV of the designed 2.5 mV, as 3 sigma of 30 mismatch samples at tt only
     - -1.50 mV
     - +0.72 mV
     - -1.10 mV
     - -0.63 mV

Every row that the specification holds at every corner is met at every crossing. The quiescent, passive bridge and offset figures have no limit here, because the specification holds those rows at tt only. They are given against the tt limit for comparison. At fast_hot_low the fast-mode quiescent current is 1.06 uA and the slow-mode one 137 nA, close to the tt limits, because the reference current follows the best-case rhigh and the temperature (36.8 nA against 19.9 nA at tt). The offset here is a single nominal run, not the 3 sigma figure of the row. The passive bridge's deck holds storage at 2.0 V and its cell holds NMOS diodes only, so it gives two results, one for each MOS corner.

Other printed figures
~~~~~~~~~~~~~~~~~~~~~

Budgets are those of the design review (items R5, R6, R8 and R14).

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - slow_cold
     - fast_hot_low
     - ss_best_passives
     - ff_worst_passives
   * - Bursts a second, fast mode
     - at most 20,000
     - 2,000
     - 10,000
     - 2,000
     - 4,000
   * - vdd charge a burst, fast mode
     - at most 10 pC
     - 1.1 pC
     - 1.3 pC
     - 0.9 pC
     - 14.2 pC
   * - Turn-on delay, median and largest
     - 1 us
     - 3.39 us, 3.39 us
     - 3.53 us, 5.10 us
     - 2.60 us, 2.60 us
     - 2.26 us, 2.99 us
   * - Turn-off delay, median and largest
     - 5 us
     - 16.8 us, 16.8 us
     - not printed (every opening came before the designed threshold)
     - 11.1 us, 11.1 us
     - 9.8 us, 16.0 us
   * - vrect less storage at closure
     -
     - 50.1 mV
     - 36.6 mV
     - 41.8 mV
     - 42.5 mV
   * - Peak switch current
     - at most 3 mA
     - 0.34 mA
     - 0.34 mA
     - 0.28 mA
     - 1.54 mA
   * - Peak v(inp, inn)
     - 3.3 V rating
     - 1.25 V
     - 1.24 V
     - 1.24 V
     - 3.37 V
   * - Well above the higher terminal, and below it
     -
     - 441 mV, 51 mV
     - 259 mV, 57 mV
     - 441 mV, 55 mV
     - 146 mV, 59 mV
   * - Comparator hysteresis (``offset``, nominal)
     -
     - 14.5 mV
     - 23.4 mV
     - 15.4 mV
     - 21.1 mV
   * - Bias reference current (``reference_na``)
     -
     - 10.4 nA
     - 36.8 nA
     - 18.0 nA
     - 21.9 nA

The delays are counted from the designed thresholds (20 mV on and 2.5 mV off at 27 C, scaled with absolute temperature) to the gate crossing half of storage, as the efficiency benches timed them when these runs were made; the fast-mode bench now times the turn-off from the drop's zero crossing instead (design notes, measurement), and the crossings have not been run again since. At fast_hot_low the fast-mode turn-off threshold comes out at 3.2 mV against 3.0 mV designed, so the switch opens before the drop reaches the designed value and no turn-off delay is printed. The turn-off delays in the whole rectifier are longer than at the comparator's block bench because the drop falls slowly at the end of a continuous conduction. At ff_worst_passives the terminals reach 3.37 V, above the 3.3 V rating, as at ff_hot (``device_voltage`` in ``signoff/pending``).

Fast mode on the present circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the margin work of the design notes, ``efficiency_fast`` alone was run again at the four crossings on the extracted blocks (``signoff sim crossings/rectifier.toml efficiency_fast`` at 05174f4, beside the band-edge and mismatch runs, with the time-out raised to 90 minutes for that run because the machine was loaded). No run stopped. The other benches of the table above were not run again, and their figures stay those of the former circuit.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - ss_best_passives
     - ff_worst_passives
   * - Efficiency
     - 98.23 %
     - 96.61 %
     - 97.88 %
     - 98.95 %
   * - Reverse charge
     - 0.17 %
     - 0.62 %
     - 0.26 %
     - 0.13 %
   * - Bursts a second
     - 4,000
     - 20,000
     - 4,000
     - 18,000
   * - Turn-off from the zero crossing, median
     - +0.00 us
     - -24.6 us
     - -20.4 us
     - -13.3 us

At fast_hot_low the 5 mV design gives a 6.1 mV threshold at 1.2 V and 85 C (offset deck, schematic), so the switch bursts through the tail of each conduction, and the efficiency is 96.61 % against 95.16 % for the former circuit (design review R19).
