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
``vthresh``) replaces the default on the deck's own ``.param`` line. Every run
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
- The noise bench runs at 85 C at every crossing, as its row asks. The table
  below, run before that change, has it at -40 C at ss_cold_bcs.
- ``latch_decision`` is a stretch row that sign-off judges at ss_cold alone.
  Here it is judged at every crossing.

Results
-------

The table below predates the hold fix of ``doc/failures/hold-droop.rst``
(vcm at vdda/3, top-plate and reference switches at L = 0.5 um).

Run with ``make crossings`` on 2026-12-23 (finished 04:26 UTC), all three
crossings, 27 ngspice runs, 818 CPU seconds of ngspice in all. Each
figure is from the schematic netlists in ``cells/``. For a row that takes
several runs the worst is judged.

=========================== ====================== ============== ============ ============ ============
Row                         Figure                 Limit          ff_hot_low   ss_cold_bcs  ff_hot_wcs
=========================== ====================== ============== ============ ============ ============
bias_startup (ramp 1 us)    time_us                at most 5 us   0            0            0
bias_startup (ramp 100 us)  time_us                at most 5 us   0            0            0
mux_on_resistance           mux_kohm               at most 2 kohm 0.451        1.492        0.301
top_switch_on_resistance    top_kohm               at most 2 kohm 0.460        0.380        0.359
bit9_time_constant          bit9_tau_ns            at most 6 ns   1.848        4.210        1.145
comparator_noise            input_mv               at most 0.3 mV 0.246        0.193        0.219
loop_stability              phase_margin_deg       at least 45    82.8         75.2         74.3
latch_decision (stretch)    decision_ns            at most 8 ns   1.217        1.623        0.748
offset_untrimmed            before_mv              printed        -0.078       -0.078       -0.078
offset_trimmed              after_mv               within 1.2 mV  -0.047       -0.016       -0.047
path_select (vthresh 0.5)   trip_mv                within 20 mV   -0.47        -0.41        -2.91
path_select (vthresh 0.75)  trip_mv                within 20 mV   0.53         1.03         -3.97
(printed)                   tail_ua                               34.04        16.57        22.90
(printed)                   unity_gain_mhz                        3.66         3.47         2.84
(printed)                   dc_loop_gain_db                       16.8         31.8         41.4
(printed)                   off_leak_na                           77.8         0.0057       77.7
(printed)                   off_feed_na                           0.57         0.00         0.54
=========================== ====================== ============== ============ ============ ============

Every row is met at every crossing, and no run failed. Note the following
about the figures:

- ``time_us`` is 0 because the bias current is already within 5 % of its final
  value when the supply ramp ends, and the bench prints 0 in that case. The
  final tail current is the same for both ramps.
- The offset before trim reads -0.078 mV, the middle of the bisection's last
  step, at every crossing, because a nominal core has less offset than one
  step (0.156 mV). The trim word found at 27 C and 1.2 V was 16 at every
  crossing.
- The mux on-resistance at ss_cold_bcs (1.49 kohm) is the tightest sampler
  figure, against 2 kohm.
- The kit's resistor model printed "voltage is greater than specified by
  vmax" warnings at the start of some transients: 36 lines in the offset run
  at ss_cold_bcs, 11 in the offset run at ff_hot_wcs and 2 in the latch run at
  ff_hot_wcs. They are printed while ngspice solves the starting point of an
  analysis, before gmin stepping, and never during a transient. They are counted in ``results.json`` and do not fail a run.

Full-scale conversion and noise at 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
