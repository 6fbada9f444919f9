CPU time of a whole-circuit frame
=================================

``make frame-time`` simulates reset, start and one conversion (vin_hg 0.4 LSB
past vref/2) on the whole circuit, 1.3 us of simulated time, with the analog
blocks as transistors and the logic co-simulated (``doc/logic_views.rst``), at
the whole-circuit benches' own setting: ``.tran 1n``, gear, ``reltol=1e-5``,
KLU, ``xtrtol=7`` and one ngspice thread. It reports the CPU seconds of the
ngspice child and fails when a frame takes more than 60 CPU seconds, the
budget of the architecture's CPU row.

Run on 2026-12-23 with ``make frame-time`` (analog blocks as schematics,
the logic with one kit buffer on each input):

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU seconds
     - Per simulated us
     - Budget
   * - tt
     - 113.6
     - 87
     - 60, missed
   * - ss_cold
     - 160.9
     - 124
     - 60, missed

The target therefore fails, as it must until a frame fits the budget. The
attempts to bring it down, and why the faster settings are not used, are in
``doc/failures/frame-cpu-time.rst``. Before the input buffers the same
target read 235.5 s at tt and 280.5 s at ss_cold.

``make convert INPUTS="0.1 0.45 0.78"`` (3.3 us at tt) took 344 CPU seconds
on the same day, against the two minutes aimed at, and read 128, 576 and 998
(LG), each its ideal code.

Earlier runs at tt
------------------

These runs, with the logic before its input buffers, were timed with ``time`` on copies of the frame deck and of the
convert deck in a scratch folder, the analog blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Run
     - Setting
     - Simulated
     - CPU seconds
     - Per simulated us
   * - frame, co-simulated logic with no loads on its inputs
     - ``.tran 1n``, ``reltol=1e-5``
     - 1.3 us
     - 121
     - 93
   * - frame, loads at the whole fanout of every input
     - ``.tran 1n``, ``reltol=1e-5``
     - 1.3 us
     - 671
     - 516
   * - frame, loads as built (whole fanout of ``rng`` and ``cmp``, one cell
       of each kind on ``clk``, ``rst_n`` and ``start``)
     - ``.tran 1n``, ``reltol=1e-5``
     - 1.3 us
     - 200
     - 154
   * - convert, co-simulated
     - ``.tran 1n``, ``reltol=1e-4``
     - 6.3 us
     - 605
     - 96
   * - convert, co-simulated
     - ``.tran 1n``, ``reltol=1e-5``
     - 6.3 us
     - about 1180
     - about 187
   * - convert, logic as transistors
     - ``.tran 0.1n``, ``reltol=1e-5``
     - 6.3 us
     - 6625
     - 1052

The machine ran other simulations on every core during these runs, so the
figures are higher than on an idle machine and vary by some 20 % from run to
run.

Where the time goes now
-----------------------

- The logic takes each input through one kit buffer, and the word pins take
  the bridge alone (``doc/logic_views.rst``). That left 442 PSP transistors
  in a frame, 84 of them at the logic's pins, and loading their equations
  is about nine tenths of the CPU time. Three quarters of the time points
  fall within 3 ns after a clock edge.
- The levels benches find the trim word with 21 front-end decisions of
  100 ns (about 70 CPU s at tt) instead of 55 searches of 310 ns (about
  21 minutes). ``signoff sim signoff/slaqo.toml levels_hg --corner tt`` then
  spent 834 s in its 7.3 us whole-circuit transient, extracted core, and read
  1 LSB.
- The power bench converts one frame with the logic as transistors
  (``.tran 0.1n``). ``signoff sim signoff/slaqo.toml power --corner tt`` took
  15 minutes and read 73.8 uA with its word right.
- ``reltol=1e-4`` halves the cost and gave the same six words as
  ``reltol=1e-5`` (``doc/convergence.rst``), but the decisions of the
  comparator core were not converged at ``reltol=1e-4`` on the core bench, so
  the benches stay at ``reltol=1e-5``.
