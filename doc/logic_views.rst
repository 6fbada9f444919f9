Logic views
===========

The conversion logic (``rtl/sar_logic.sv``) is synthesised once by ``make
logic`` to the kit's sg13g2 standard cells, and that one gate-level netlist is
simulated in two ways. The transistor view holds every cell as its kit
transistors. The co-simulation view runs the same gates in Icarus through
ngspice's ``d_cosim`` device and keeps kit cells as transistors only at its
pins. Both have the pins of ``sar_logic`` and are listed as their own cells in
``signoff/slaqo.toml``.

.. list-table::
   :header-rows: 1

   * - View
     - Netlist (built)
     - Top level
     - Benches
   * - transistors
     - ``build/logic/sar_logic.spice``, subcircuit ``sar_logic``
     - ``slaqo`` in ``cells/slaqo_top.spice``
     - ``power`` and the ``make power-corners`` runs
   * - co-simulated
     - ``build/logic/sar_logic_cosim.spice``, subcircuit ``sar_logic_cosim``
     - ``slaqo_cosim`` in ``cells/slaqo_cosim.spice``
     - ``convert``, ``levels_hg``, ``levels_lg``, ``make frame-time``,
       ``make convert``

Both top levels place the analog part, subcircuit ``slaqo_analog`` in
``cells/slaqo.spice``, so the analog blocks, their wiring and their wire loads
exist once. Inner nodes of the analog part are probed as
``xdut.xanalog.NODE`` (for example ``xdut.xanalog.xcore.outp``), and the
phases between logic and analog part as ``xdut.NODE`` (``xdut.ts``).

The command benches ``levels_hg``, ``levels_lg`` and ``frontend`` list every
block that they simulate in their ``cell`` key and never include a leaf cell's
own file. The levels decks include ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``,
``cells/slaqo.spice``, ``cells/slaqo_cosim.spice`` and
``benches/sources.inc``, and the front-end deck the first three, with the
analog part driven by bench sources in place of the logic. In
``signoff sim signoff/slaqo.toml levels_hg --corner tt`` the netlist held all
eight listed cells, the comparator core as the extraction of its layout.

Building the views
------------------

``make logic`` runs Yosys, writes the JSON netlist and the gate-level Verilog
(``write_verilog -noattr``, with a ``timescale`` line of 1 ns / 1 ps), checks the
output drivers, and writes both views. It then compiles the co-simulation top
with Icarus::

    iverilog -g2012 -s sar_logic_cosim -o build/logic/sar_logic_cosim.vvp \
        build/logic/sar_logic_cosim.v build/logic/sar_logic.v \
        $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
        $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

The co-simulation netlist names the compiled image by its absolute path, so
you must run ``make logic`` again after moving the work tree.
``scripts/cosim_view.py`` writes the view, which contains, pin by pin:

.. list-table::
   :header-rows: 1

   * - Pins
     - Circuit
   * - every input (``clk``, ``rst_n``, ``start``, ``rng``, ``cmp``)
     - the one kit cell that the input drives, as transistors: the logic takes
       each input through its own buffer (``sg13g2_buf_4`` on ``clk``,
       ``sg13g2_buf_1`` on the others), so this is the whole load
   * - every input
     - an ``adc_bridge`` with ``in_low`` = ``in_high`` = vdd/2 and 10 ps
       delays, into the ``d_cosim`` device (100 ps delay)
   * - outputs to the analog blocks (``rng_clk``, ``latch``, ``sel_hg``,
       ``sel_lg``, ``trk``, ``ts``, ``dac[9:0]``)
     - a ``dac_bridge`` with 100 ps edges, then a ``sg13g2_buf_2`` as
       transistors from vddd
   * - word outputs (``dout[10:0]``, ``valid``)
     - the ``dac_bridge`` alone, because only the macro's pins see them
   * - ``ts``
     - exported from Icarus inverted (``ts_n``) and connected as ``~d_ts``,
       because ``d_cosim`` holds every output low at the operating point and
       ``ts`` resets high

The input buffers are part of the design. The comparator's output latch and
the range latch each drive one known gate whatever synthesis does with the
fanout, and the clock enters its tree at one cell. Before them the view
carried the whole fanout of ``rng`` and ``cmp`` and one cell of each kind on
the bench inputs, and ``clk`` and ``rst_n`` each reached about 37 flip-flops.
The buffers and the bridged word pins took a frame at ss_cold from 211 to 161
CPU seconds (``doc/cpu_time.rst``).

Registered outputs
------------------

Icarus hands ``d_cosim`` one value per pin and time point, so a zero-width
glitch never reaches the analog side in this view. Every analog-facing output
(``rng_clk``, ``latch``, ``sel_hg``, ``sel_lg``, ``trk``, ``ts``,
``dac[9:0]``, ``dout[10:0]``, ``valid``) must therefore come straight from a
flip-flop or from the kit's clock-gate cell:

- ``latch`` is the ``GCLK`` of a ``sg13g2_lgcp_1`` whose clock is the low
  phase of ``clk``, forced low while the synchronised reset is low.
- ``ts`` is the ``Q_N`` of a ``sg13g2_dfrbp_1``, so it resets high.
  Synthesis maps a set register to a reset flip-flop and an inverter, so this
  flip-flop is placed by hand in the RTL.

``scripts/logic_drivers.py`` checks the gate-level Verilog during ``make
logic`` and fails the build on any other driver. ``tests/test_logic_drivers.py``
runs it on the built netlist and on ``tests/cases/logic_bad_drivers.v``, which
it must reject. ``make logic-test`` runs ``tests/logic/tb_sar_logic.sv`` on the
RTL and on the gate-level netlist, both with the kit's cell models. The
testbench also pulses start in every cycle of a frame and releases reset at
eight phases of the clock. ``make logic-test`` then runs it on copies of the
RTL with each ``tests/logic/bug_*.patch`` applied, and fails unless every
copy fails the testbench.

What the co-simulated view does not show
----------------------------------------

The kit's Verilog cell models have zero delays and zero setup and hold times,
so the co-simulated logic has the same timing at every corner. Logic timing is
judged by the flow's static timing at its slow and fast corners, and the
transistor view shows the logic working at a corner in the power runs below.

Routing the simulated netlist
-----------------------------

``make flow`` routes ``build/logic/sar_logic.v``, the netlist that both views
are made from, through the kit's OpenROAD flow. ``flow/config.mk`` hands it to
ORFS as ``SYNTH_NETLIST_FILES``, so ORFS does not synthesise again. Every cell
and every data net is marked do-not-touch after synthesis and the repair steps
are skipped, so the flow only places the cells, builds the clock tree and
routes. ``flow/run.py`` then matches the routed netlist to the simulated one
by instance name and cell type, prints the count of each type, and fails on
any change. Only clock-tree buffers and physical-only cells may be added.
Clock-tree synthesis replaces each clock inverter by a copy with a number
appended to its name (``_097__1``), and exactly one copy of the same type
counts as the simulated inverter.

The platform has one OpenRCX rule set, at nominal RC, from which ORFS writes
``6_final.spef``. The kit's open-source rule sets for minimum, nominal and
maximum RC give about twice that capacitance, so they set only the spread.
``flow/run.py`` extracts the routed design with all three, and scales every
capacitance and resistance of ``6_final.spef`` by the kit's ratio of the
extreme's total to the nominal total. The slow corner is timed at maximum RC
and the fast corner at minimum RC, each with the 5 % derate of the SDC. The
run fails unless the minimum ratios lie below 1 and the maximum ones above.

The flow leaves five nets over the library's default fanout limit of 8
(``reset_n`` with 38 loads is the largest) because it no longer buffers them.
No pin is over its slew or capacitance limit at either corner, and the run
fails if one is.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C, maximum RC)
     - Fast (1.32 V, -40 C, minimum RC)
   * - RC scaling of ``6_final.spef``
     - C x 1.1157, R x 1.0146
     - C x 0.8752, R x 0.9854
   * - worst setup slack
     - 1.120 ns
     - 1.788 ns
   * - worst hold slack
     - 0.294 ns
     - 0.124 ns

The routed netlist held the 153 simulated cells and 15 clock-tree cells, and
detailed routing left no violation. The worst setup path ends at ``dac[0]``,
which must switch within 2.25 ns of the rising edge, and the worst hold path
runs from ``reset_sync1`` to ``reset_sync2``. The kit's rule sets move the total
resistance of this design by only 1.5 % either way.

Same words in both views
------------------------

The six frames of the convert bench were converted at tt in both views, with
the synthesis before the input buffers, on one copy of the deck that ``signoff sim signoff/slaqo.toml convert --corner
tt`` wrote (analog blocks as schematics, the comparator core included). Only
the logic view and its step differ between the two runs.

.. list-table::
   :header-rows: 1

   * - Frame
     - Input
     - Ideal
     - Transistors
     - Co-simulated
   * - f0
     - hg 0.2003125 V
     - 256
     - 256
     - 256
   * - f1
     - hg 0.4003125 V
     - 512
     - 511
     - 511
   * - f2
     - hg 0.6003125 V
     - 768
     - 767
     - 767
   * - f3
     - lg 0.2003125 V
     - 256 (LG)
     - 256 (LG)
     - 256 (LG)
   * - f4
     - hg 0.05 V
     - 64
     - 63
     - 63
   * - f5
     - lg 0.8 V
     - 1023 (LG)
     - 1022 (LG)
     - 1022 (LG)

The words agree in every frame, and each is within 1 LSB of ideal (the
front-end offset at trim 16). The sampling instant (``ts`` falling) came 65 to
89 ps later with the logic as transistors, and the other figures of the
convert post step agree closely.

.. list-table::
   :header-rows: 1

   * - Run
     - Transistors
     - Co-simulated
   * - settings
     - ``.tran 0.1n``, gear, ``reltol=1e-5``, KLU
     - ``.tran 1n``, gear, ``reltol=1e-5``, KLU, ``xtrtol=7``
   * - CPU time, 6.3 us
     - 6625 s
     - about 1180 s
   * - error_lsb
     - 1
     - 1
   * - vcm_err_mv
     - 24.92
     - 24.91
   * - tail_vds_mv
     - 373.6
     - 373.7
   * - settle_mv
     - 0.1031
     - 0.1014

The co-simulated run is the sign-off run itself, and its CPU time is read from
the file times of the run (one thread, 19.7 minutes). The transistor run is a
copy of its deck with ``cells/slaqo_top.spice`` and the transistor netlist in
place of the co-simulation view, timed with ``time``. Both ran on a machine
shared with other simulations, which stretches CPU time by an unknown amount.

With the input buffers the transistor view was run only in the power bench
(one frame, below), not on the six convert frames, which take about 110 CPU
minutes in that view.

Power runs with the logic as transistors
----------------------------------------

The power bench converts one frame of 0.3003906 V (384.5 LSB) on the
high-gain path at trim 16 with every block as transistors, the logic
included, at ``.tran 0.1n``, gear, ``reltol=1e-4`` and KLU. Its post step
reads the word and fails the run when it is more than 3 LSB from ideal
(``words_wrong``). ``make power-corners`` runs it once at ss_cold and once at
ff_hot, outside CI, and keeps each run in ``build/power-corners/``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Words
     - words_wrong
     - supply_ua
     - logic_ua
     - vref_ua
     - Wall time
   * - ss_cold
     - 383, 383
     - 0
     - 41.29
     - 11.93
     - 1.53
     - about 29 minutes
   * - ff_hot
     - 385, 385
     - 0
     - 138.19
     - 28.49
     - 1.30
     - 29.6 minutes

Both runs were made on 2026-12-23 with two frames and the synthesis before
the input buffers, the comparator core as the extraction of its layout and
the other blocks as schematics. The ss_cold run came from
``make power-corners``. Its ff_hot run stopped at the bench's limit of 30
minutes, which signoff enforces, so the limit is now 60 minutes and the ff_hot
figures come from ``signoff sim signoff/slaqo.toml power --corner ff_hot`` run
again. Note that the supply current at ff_hot (110 uA of it on vdda) is close
to the 150 uA that the specification allows at tt.
