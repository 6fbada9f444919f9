Crossing corners
================

The sign-off configuration runs the block benches at tt, ss_cold and ff_hot.
The specification's supply range (1.08 to 1.32 V) and temperature range
(-40 to 85 C) also allow corners that cross these, and each block's shortest
bench is run once at three of them, outside CI, before the corners count as
closed.

=========== =========== ====== =========== =================== ============================================
Crossing    Transistors Supply Temperature Resistors, MIM, HBT Case
=========== =========== ====== =========== =================== ============================================
ff_hot_low  ff          1.08 V 85 C        bcs                 fast and hot at the lowest supply
ss_cold_bcs ss          1.08 V -40 C       bcs                 slow and cold transistors with fast passives
ff_hot_wcs  ff          1.32 V 85 C        wcs                 fast transistors with slow passives
=========== =========== ====== =========== =================== ============================================

At ff_hot_low a whole-circuit conversion near full scale on the low-gain path
(``fullscale_lg``) is run as well, because the top plate droops most there
(``doc/failures/hold-droop.rst``). It converts 0.78, 0.795 and 0.8 V in three
back-to-back frames with vin_hg at vdda, so the range flag selects the
low-gain path, and each word must be within 3 LSB of its input, the limit of
the ``convert_corners`` row.

The corners of the sign-off configuration are fixed by the locked limits file,
so ``signoff sim`` cannot run these. ``scripts/crossings.py`` composes and runs
each deck itself.

Running the crossings
---------------------

Run every bench at every crossing with::

    make crossings

This takes about 20 CPU minutes, or 10 minutes with two ngspice runs at a time.
To run part of it,
call the script directly, for example::

    python3 scripts/crossings.py --crossings ss_cold_bcs --benches offset latch --jobs 3

The full-scale conversion needs the co-simulated logic, so run ``make logic``
first. It is the longest run, about 6 CPU minutes.

The script prints each run as it starts and ends, then the table of rows, and
exits with 1 if a run failed or a row was missed. Its records are in
``build/crossings/``:

=============================================== ==============================================
File                                            Contents
=============================================== ==============================================
``CROSSING/BENCH/run.sp``                       the composed deck
``CROSSING/BENCH/cells.spice``                  the leaf cells that the deck places
``CROSSING/BENCH/run.log``                      ngspice output
``ff_hot_low/fullscale_lg/fullscale.dat``       the words, strobe, inputs and ts of the
                                                full-scale conversion
``CROSSING/BENCH/POINT/``                       the same, one folder for each point of
                                                startup (``ramp_us_1``, ``ramp_us_100``) and
                                                range (``vthresh_0.5``, ``vthresh_0.75``)
``results.json``                                every figure, the CPU time of each run, its
                                                failure, and a hash of each deck and cell file
``results.md``                                  the table of rows
=============================================== ==============================================

How a run is composed
---------------------

Each deck begins with the kit's model sections for the crossing (``mos_ff`` or
``mos_ss`` for the low- and high-voltage transistors, ``res_``, ``cap_`` and
``hbt_`` at bcs or wcs, and the diode section of the process), the bond-pad
models, ``.option seed=1`` with the options of the sign-off configuration,
``.temp``, ``.param vdd`` and ``.param vref=0.8``. ``.temp`` is the
crossing's own temperature, unless the bench's row asks for another with
``at = {temp = ...}``, as ``comparator_noise`` asks for 85 C. The cell files from
``cells/`` that the bench places follow, and then the bench deck from
``benches/`` without its title and ``.end``. The full-scale deck is composed by
the script from ``benches/sources.inc``, and its cells include the top level
(``cells/slaqo.spice``, ``cells/slaqo_cosim.spice``) and the logic netlist
``build/logic/sar_logic_cosim.spice``. Its words are read from its waveform by
the code readout of ``python/slaqo``. A point's parameter (``ramp_us``,
``vthresh``) replaces the default on the deck's own ``.param`` line. The
offset bench is a command (``python3 -m slaqo.offset``), so the script writes
the crossing's header and the cells into the run folder and runs it with the
environment that ``signoff`` gives a command bench. Every run
has its own folder and a ``.spiceinit`` that sets one thread and loads the
kit's OSDI models.

A run fails when ngspice exits non-zero, prints an error, a time step that is
too small, an aborted or interrupted analysis, a failed measure or an unknown
parameter, runs no analysis, starts at another temperature than the
crossing's, or leaves a figure unprinted or not a number. A failed run fails
every row that its bench feeds. Nothing is skipped.

The runs differ from sign-off in three ways:

- The models are nominal. The offset and range benches, which sign-off runs
  over 20 mismatch samples, run once here, so ``offset`` shows only the
  systematic offset and the trim loop working at the crossing, and
  ``path_select`` the nominal trip point.
- The noise bench runs at 85 C at every crossing, as its row asks.
- ``latch_decision`` is a stretch row that sign-off judges at ss_cold alone.
  Here it is judged at every crossing.

Results
-------

Run with ``python3 scripts/crossings.py --benches startup sampler_ron noise
stability latch offset range --jobs 3`` on 2026-12-24 (finished 08:18 UTC) at
commit ba26cdd's cells (the redrawn core's schematic, the trim reference at
vref/4, the offset bench's 42 ns clock), all three crossings, 27 runs, 477
CPU seconds in all. Each figure is from the schematic netlists in
``cells/``. For a row that takes several runs the worst is judged. The
full-scale conversion was not run at this commit; its last record is below.

=========================== ====================== ============== ============ ============ ============
Row                         Figure                 Limit          ff_hot_low   ss_cold_bcs  ff_hot_wcs
=========================== ====================== ============== ============ ============ ============
bias_startup (ramp 1 us)    time_us                at most 5 us   0.427        0.302        0.566
bias_startup (ramp 100 us)  time_us                at most 5 us   0            0            0
mux_on_resistance           mux_kohm               at most 2 kohm 0.451        1.492        0.301
top_switch_on_resistance    top_kohm               at most 2 kohm 0.306        0.856        0.185
bit9_time_constant          bit9_tau_ns            at most 6 ns   1.848        4.210        1.145
comparator_noise (85 C)     input_mv               at most 0.3 mV 0.287        0.296        0.254
loop_stability              phase_margin_deg       at least 45    82.0         82.0         82.8
latch_decision (stretch)    decision_ns            at most 8 ns   1.323        1.786        0.821
offset_untrimmed            before_mv              printed        -0.020       -0.020       -0.020
offset_trimmed              after_mv               within 1.2 mV  -0.002       0            0
path_select (vthresh 0.5)   trip_mv                within 20 mV   -0.47        -0.41        -2.91
path_select (vthresh 0.75)  trip_mv                within 20 mV   0.53         1.03         -3.97
(printed)                   tail_ua                               67.85        33.13        45.77
(printed)                   unity_gain_mhz                        0.90         0.72         0.59
(printed)                   dc_loop_gain_db                       30.4         34.2         32.7
(printed)                   off_leak_na                           77.8         0.0057       77.7
(printed)                   off_feed_na                           0.57         0.00         0.54
=========================== ====================== ============== ============ ============ ============

Every row is met at every crossing, and no run failed. Note the following
about the figures:

- The noise estimate on the schematic is 0.296 mV at ss_cold_bcs, close to
  its 0.3 mV limit. The sign-off rows judge the extracted core, which reads
  lower (0.214 mV at tt in the noise helper's run of the same deck), and the
  schematic figure was not traced further.
- The trim step found at 27 C and 1.2 V was 0.959 mV at ff_hot_low, 1.087 mV
  at ss_cold_bcs and 0.810 mV at ff_hot_wcs, and the trim word was 16 at
  every crossing. The offset before trim reads the middle of the bisection's
  last step, because a nominal core has less offset than one step.
- ``time_us`` is 0 for the 100 us ramp because the bias current is already
  within 5 % of its final value when the supply ramp ends.
- The mux on-resistance at ss_cold_bcs (1.49 kohm) is the tightest sampler
  figure, against 2 kohm. The off path leaks 78 nA at the fast, hot
  crossings, against the 20 nA of the plan's budget, which no row holds.

The run of 2026-12-23, before the hold fix, the new trim reference and the
redrawn core, is in the history of this file.

Full-scale conversion, previous core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run with ``python3 scripts/crossings.py --benches noise fullscale_lg --jobs 1
--out build/dev/B/crossings`` on 2026-12-24 (finished 01:28 UTC), after the
hold fix, 4 ngspice runs, 340 CPU seconds in all. The cells are the
schematics of the work tree at that time, with the comparator's latch in the
middle of a rework.

=========================== ====================== ============== ============ ============ ============
Row                         Figure                 Limit          ff_hot_low   ss_cold_bcs  ff_hot_wcs
=========================== ====================== ============== ============ ============ ============
comparator_noise (85 C)     input_mv               at most 0.3 mV 0.278        0.288        0.246
fullscale_lg                error_lsb              at most 3 LSB  0
=========================== ====================== ============== ============ ============ ============

The three words of ``fullscale_lg`` all carry the low-gain flag:

======= ==== ============
Input   Code Error (LSB)
======= ==== ============
0.78 V  998  0
0.795 V 1017 0
0.8 V   1023 0
======= ==== ============

The full-scale run printed 23 warning lines while ngspice solved the starting
point: 22 "voltage is greater than specified by vmax" from the kit's resistor
model and one singular matrix at a trim DAC switch.
