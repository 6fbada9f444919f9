Slaqo datasheet
===============

Slaqo is a 10-bit, 1 MS/s successive-approximation ADC hard macro on IHP
SG13G2, built from sg13_lv devices. It ends one SiPM readout channel of a
space-borne scintillating-fibre tracker. You drive it with the held outputs of
the high-gain (HG) and low-gain (LG) shapers, and it returns an 11-bit word
made of a range flag and a 10-bit code.

A clocked range comparator checks vin_hg against vthresh in the first cycle
of each frame, before anything is sampled. The registered decision steers the
path multiplexer, so tracking starts on a path that is not saturated and the
range bit costs no conversion cycle. The BETA ASIC takes its path decision
with a comparator on the HG output against a threshold that you set from
outside (Low-power SiPM readout BETA ASIC for space applications, section 2),
and the BETA specification asks for a dual-gain front end whose gain changes
without user action and a readout word that carries one range bit (HERD fiBre
trackEr readouT Asic (BETA), Specifications document, sections 2.3.2 and
2.6). Slaqo keeps both and moves the decision ahead of sampling.

The comparator offset of the whole channel is trimmed in production through a
5-bit current trim DAC in the preamplifier load.

Block diagram
-------------

::

    vthresh ──[RC]──┐
                    ▼
    vin_hg ──┬──► range_latch ──rng──┐
             │                       ▼
             │        clk, rst_n ─► sar_logic (sg13g2 cells) ──► dout[10:0], valid
             │        start          │ sel_hg, sel_lg, trk, ts, dac[9:0], latch
             ▼                       ▼                                   ▲ cmp
    vin_hg ─[T-switch]─┐        sampler: bottom-plate TGs,               │
    vin_lg ─[T-switch]─┴─ bus ─► vref and vss switches,    ┌─────────────┴──┐
                                 top and reference      top│ comparator     │
                                 switches ──► capdac ─────►│ preamplifier   │
                                 (1024 x 2.17 fF)       ref│ + trim DAC     │◄── trim[4:0]
    vref ──► decap (10 pF or more)                 ───────►│ + latch        │
    bias (constant gm, start-up) ── vbp ──────────────────►│ (drawn core)   │
    vcm (2/5 vdda, 50 pF MIM)  ──► top plate and reference side└────────────────┘

The capacitor array is binary weighted, 1024 units of cap_cmim (1.15 x 1.15
um) with one dummy unit, about 2.2 pF in all. The comparator core
(preamplifier, trim DAC and latch) is the drawn part of the macro. Every other
block is a schematic with estimated wire loads. The conversion logic is
synthesised to the kit's sg13g2 standard cells.

.. figure:: comparator-layout.png
   :width: 90%

   The drawn comparator core: a cross-coupled input quad, interdigitated load
   resistors with dummies, the trim DAC units in a common-centroid array and
   the latch mirrored about the centre line.

The core measures 81.5 x 148.3 um. ``layout/comparator.py`` places every
device at a coordinate written in the script and draws the left half of each
row, then the same half mirrored about the centre line with its nets swapped.
A substrate tie ring surrounds the input quad and another the loads, and the
quad's well is tapped at both ends. The trim units sit in one row, each bit's
units and the eight reference diodes in pairs of columns at one distance from
the centre line, with bit 0 and the extra unit on the two centre columns.
``layout/matching.py`` extracts the drawn core with the kit's KLayout deck,
finds each matched group by its nets, and prints the distance between the
centroids of its halves. It also compares the couplings of mirrored nets in
the sign-off extraction. The matching rows of the comparator configuration
hold these figures, and a planted slip of the quad into a side-by-side pair
must fail them.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdda, vddd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - vref
     - 0.8 V, the full scale of both paths
   * - clk
     - 16 MHz, so one frame of 16 cycles gives 1 MS/s
   * - vthresh
     - 0.5 to 0.75 V
   * - vin_hg, vin_lg
     - 0 to 0.8 V

The ideal code is floor(1024 vin / vref), clamped to 0 and 1023. An input up
to vdda reads 1023 and an input below 0 V reads 0, so an overrange input
saturates the code and does no harm.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda
     - supply
     - analog supply
   * - vddd
     - supply
     - logic supply
   * - vss
     - ground
     - one ground, tapped to the substrate once
   * - vref
     - input
     - 0.8 V reference
   * - vin_hg
     - input
     - held high-gain shaper output. It also feeds the range comparator
   * - vin_lg
     - input
     - held low-gain shaper output
   * - vthresh
     - input
     - range threshold. vin_hg above it selects the LG path
   * - clk
     - input
     - 16 MHz clock
   * - rst_n
     - input
     - reset, active low. It is asserted asynchronously and clears dout,
       valid and every switch phase at once. Its release is synchronised by
       two flip-flops, so the logic leaves reset just after the second rising
       edge after rst_n rises
   * - start
     - input
     - registered on a rising edge. When idle, the frame begins at the next
       edge. A start registered during a frame is held, and the next frame
       begins right after the current one. Only one start is held. Held high,
       the macro converts back to back
   * - trim[4:0]
     - input
     - offset trim word, offset binary, 16 is no correction
   * - dout[10:0]
     - output
     - dout[10] is the range flag (1 = LG), dout[9:0] the code
   * - valid
     - output
     - high for one cycle when dout has loaded a new word

Conversion frame
----------------

A frame is 16 cycles of clk (62.5 ns each). Cycle 0 starts on the rising edge
after the one that registered start, or on the edge that ends the current
frame if start was registered during it. After reset, start is registered
from the third rising edge after rst_n rises. If rst_n rises right at an
edge, that edge may count as the first. The verification benches release
rst_n at 40 ns and raise start at 150 ns, so the first frame begins at
250 ns.

.. list-table::
   :header-rows: 1

   * - Cycle
     - What happens
   * - 0
     - The range comparator fires on the rising edge. Its decision is
       registered on the falling edge and selects the path multiplexer, break
       before make.
   * - 0.5 to 4.5
     - The capacitor array tracks the chosen path for 250 ns. The top plate is
       held at vcm.
   * - 4.5
     - The top-plate and reference switches open together. This is the
       sampling instant. The bottom-plate switches open after them.
   * - 5 to 14
     - Bits 9 to 0, one a cycle. The rising edge sets the trial bit on the
       array, the falling edge fires the latch, and the next rising edge
       stores the decision.
   * - 15
     - Bit 0 is stored on the rising edge. At 15.5 the top plate returns to
       vcm before any bottom plate leaves its final code.
   * - 0 of the next frame
     - dout loads the range flag and the code together on the rising edge,
       and valid is high for this cycle. The next range decision is
       registered on the falling edge, after the load.

The word of a frame therefore appears 16 cycles (1 us) after its cycle 0, and
dout never changes between strobes. The flag always names the path that was
converted.

vin_hg and vin_lg must be settled at the rising edge of cycle 0 and held until
the sampling instant at cycle 4.5. They may move from cycle 5 until the end of
cycle 15. Within 20 mV of vthresh either path can be chosen, and both are
valid there because the threshold lies below HG saturation.

.. figure:: datasheet/frame.png
   :width: 90%

   One frame of vin_hg = 0.48 V at tt, the whole circuit as schematics with
   the logic co-simulated, trim word 16. The top plate and the reference side
   (upper panel) converge as the bits resolve, and cmp (lower panel) gives
   the bits 1001100110 at the ten latch pulses. The run folder is printed
   under the plot.

Offset trim
-----------

Production trims each channel once, at 27 C and 1.2 V, and the word holds at
every corner because the trim current is vref/4 across an rhigh resistor that
tracks the bias resistor. A PMOS-input amplifier forces vref/4 across the
resistor through an NMOS driver, and eight diode-connected units carry that
current, which every trim unit mirrors. The search is ``TrimSearch`` in the Python module
``slaqo.trim``. It only converts, so you need no access to the comparator
itself.

You apply a pedestal on a code transition (code 512 by default, 0.4 V) to
vin_hg, with vthresh above it (0.75 V), and let the search call your tester
once per conversion with a trim word and a level. The search then runs as
follows:

1. It converts the pedestal at word 16 and predicts, from the code and the
   trim step, the word nearest the sign change.
2. It converts the pedestal at the predicted word, and walks on from each
   reading's code until two neighbouring words read on either side of the
   pedestal. Without noise this takes three conversions.
3. It converts the two words in turn at half a trim step on either side of
   the pedestal, five times in all, and each reading votes for one of them.
   Alternating the two probes cancels an error in the assumed step to first
   order. The majority wins, and with an even vote count a tie goes to the
   word nearer 16.

The search always stops after its five votes, so ``result.count`` is what the
channel needed and is not capped. About eight conversions are typical. On
500 synthetic channels with 0.3 mV of noise and a step within 20 % of the
assumed one it took 7 to 10 conversions (``tests/test_trim.py``).

The search needs the trim step and its polarity, which come from
characterisation of the front-end offset against trim word
(``fit_trim_table`` in the same module). Polarity +1 means that the channel
offset rises with the trim word, where a positive offset reads codes high.
The pedestal source sets the accuracy of the trim, because any error in it is
trimmed into the channel as offset.

::

    from slaqo.trim import TrimSearch, write_log

    search = TrimSearch(pedestal_code=512, step=step, polarity=polarity)
    result = search.run(convert)    # convert(trim_word, level_v) returns the code
    write_log("channel_07.trim", search, result)

``result.word`` is the trim word, and ``result.count`` is the number of
conversions spent. The tester log holds a header line with the search's
settings, one line per conversion (trim word, level in volts, code) and a
result line. ``read_log`` replays the search against the log and rejects a
log that is truncated, garbled or disagrees with the search, so you can audit
a trim word after the fact.

Set trim[4:0] between frames. The trim DAC's reference loop takes about
150 ns to settle after a change of word.

Integration
-----------

The macro was verified with the sources below, each with real edges, and
with 10 fF on every output. Drive each pin from a source impedance no higher
than the one listed.

.. list-table::
   :header-rows: 1

   * - Pin
     - Source
   * - clk, rst_n, start, trim[4:0]
     - 50 ohm, 1 ns edges, 0 to vdd
   * - vref
     - 0.8 V through 50 ohm and 2 nH
   * - vthresh
     - DC through 10 kohm
   * - vin_hg, vin_lg
     - 1 kohm each (the held track-and-hold output)
   * - vdda, vddd
     - vdd through 1 ohm each

The tracking budget holds 1 kohm of source, 2 kohm of path multiplexer and a
further 2 kohm and 0.5 pF for an analog multiplexer ahead of the macro, so
that sixteen channels can later share one macro. A stiffer source only helps.
vref is decoupled on chip by at least 10 pF. vcm is made inside the macro and
has no pin.

The macro has no forced-path mode, no power-down and no protection of the
trim register against upsets. Hold trim[4:0] in your own register.

Results
-------

Every figure below comes from one ``signoff run`` of the two configurations
of the macro, ``slaqo`` (the specification's rows on the whole macro) and
``comparator`` (the drawn core alone). The Source column says where a figure
comes from:

- model: the real-number SystemVerilog model, with its DAC weights, offset
  table and noise taken from block simulations at the same corner and sample.
- extracted: the comparator core extracted from its layout (capacitance
  only), with every other block as its schematic.
- schematic: the block's schematic alone, as transistors.

Rows with one corner are specified there alone. A row with samples holds
over every mismatch sample, and its worst sample is given. A stretch row is
printed and gates nothing.

The figures come from the clean-clone ``.ci/run`` of commit ba26cdd on
2026-12-24, the first on the redrawn core, the trim reference at vref/4, the
noise estimate with the sampled kT/C and the logic's start request and reset
synchroniser. In that run every row but dnl and missing_codes was met and
every planted fault caught. The dnl bench stopped on one sample there
(``doc/failures/dnl-long-full-scale.rst``), and its two rows come from the
run of the commit that mends it, named in their rows. The plots below were
not drawn again: they come from the clean-clone run of commit 334b0b0, on the
core as drawn before, and each names that folder.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 10 10 34

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - convert_typical
     - at most 3 LSB
     - 0 LSB
     -
     -
     - extracted, logic co-simulated
   * - convert_corners
     - at most 3 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted, logic co-simulated
   * - levels_hg, six levels after a trim at 27 C and 1.2 V
     - at most 3 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted, logic co-simulated
   * - levels_lg, six levels after a trim at 27 C and 1.2 V
     - at most 3 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted, logic co-simulated
   * - model_hg, model against transistors
     - at most 2 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - model against extracted
   * - model_lg, model against transistors
     - at most 2 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - model against extracted
   * - path_select, 20 samples, vthresh 0.5 and 0.75 V
     - within 20 mV
     - -7.09 to +4.47 mV
     - -8.59 to +2.72 mV
     - -5.59 to +5.34 mV
     - schematic (range_latch)
   * - offset_trimmed, 20 samples
     - within 1.2 mV
     - -0.42 to +0.59 mV
     - -0.58 to +0.33 mV
     - -0.51 to +1.01 mV
     - extracted
   * - offset_untrimmed, 20 samples (printed)
     - none
     - -1.31 to +1.74 mV
     - -1.27 to +1.58 mV
     - -1.78 to +2.13 mV
     - extracted
   * - decision_memory, 20 samples
     - within 0.05 mV
     - +0.012 to +0.023 mV
     - +0.008 to +0.023 mV
     - 0 to +0.008 mV
     - extracted
   * - trim_conversions, 20 samples
     - at most 12
     - 7 to 8
     - 7 to 8
     - 7 to 9
     - model seeded with the extracted offsets
   * - comparator_noise, rms at 85 C (estimate from .noise)
     - at most 0.3 mV
     - 0.208 mV
     - 0.209 mV
     - 0.213 mV
     - extracted
   * - dnl, 20 samples, both paths, noise-free transfer
     - within 0.8 LSB
     -
     - 0.57 LSB
     -
     - model, run of e419945
   * - missing_codes, 20 samples, both paths
     - none
     -
     - 0
     -
     - model, run of e419945
   * - dnl_nominal and missing_codes_nominal
     - within 0.8 LSB, none
     - 0.039 LSB, 0
     - 0.063 LSB, 0
     - 0.008 LSB, 0
     - model
   * - supply_current at 1.2 V, 27 C, 1 MS/s
     - at most 150 uA
     - 74.8 uA
     -
     -
     - extracted, logic as transistors
   * - bias_startup, ramps of 1 and 100 us
     - at most 5 us
     - 0 us
     - 0.86 us
     - 0.33 us
     - schematic (bias)
   * - loop_stability, phase margin
     - at least 45 degrees
     - 81.3 degrees
     - 82.7 degrees
     - 80.6 degrees
     - extracted
   * - sndr (stretch)
     - at least 56 dB
     - 58.7 dB
     - 59.6 dB
     - 57.8 dB
     - model
   * - latch_decision at 0.4 mV (stretch)
     - at most 8 ns
     -
     - 3.28 ns
     -
     - extracted
   * - logic_bench
     - no failure
     - 0
     -
     -
     - RTL and gate netlist in Icarus, around the model
   * - logic_reset, unknown outputs after reset
     - none
     - 0
     -
     -
     - RTL and gate netlist in Icarus
   * - flow_setup, slow and fast corners, 5 % derate
     - at least 0 ns
     - +1.12 ns
     -
     -
     - routed logic, static timing
   * - flow_hold, slow and fast corners, 5 % derate
     - at least 0 ns
     - +0.12 ns
     -
     -
     - routed logic, static timing
   * - flow_drc, routing violations
     - none
     - 0
     -
     -
     - routed logic
   * - mux_on_resistance, vin 0 to 0.8 V
     - at most 2 kohm
     - 0.45 kohm
     - 1.49 kohm
     - 0.30 kohm
     - schematic (sampler)
   * - top_switch_on_resistance
     - at most 2 kohm
     - 0.30 kohm
     - 0.86 kohm
     - 0.19 kohm
     - schematic (sampler)
   * - bit9_time_constant
     - at most 6 ns
     - 1.87 ns
     - 4.21 ns
     - 1.15 ns
     - schematic (sampler)
   * - settling, preamplifier drift before each decision
     - at most 0.1 mV
     - 0.0065 mV
     - 0.0162 mV
     - 0.0073 mV
     - extracted, logic co-simulated
   * - tail_headroom, across the preamplifier tail at sampling
     - at least 100 mV
     - 295 mV
     - 173 mV
     - 408 mV
     - extracted, logic co-simulated
   * - hold_droop, worst input over ten bit cycles
     - within 0.39 mV
     - -0.034 mV
     - -0.074 mV
     - -0.182 mV
     - extracted (front end)
   * - hold_droop_low_supply, ff_hot at 1.08 V
     - within 0.39 mV
     -
     -
     - -0.195 mV
     - extracted (front end)
   * - frontend_offset at trim 16
     - within 0.8 mV
     - -0.141 mV
     - -0.234 mV
     - +0.047 mV
     - extracted (front end)
   * - preamp_gain (comparator configuration)
     - 5 to 8
     - 6.08
     - 6.07
     - 5.73
     - extracted
   * - DRC and LVS of the drawn core (comparator configuration)
     - no error, match
     - clean, match
     -
     -
     - layout
   * - quad_centroid, load_centroid, trim_centroid (comparator configuration)
     - at most 0.1 um
     - 0, 0, 0 um
     -
     -
     - layout, kit extraction
   * - mirror_coupling (comparator configuration)
     - at most 0.2 fF
     - 0.12 fF
     -
     -
     - extracted

Rows that the run does not meet stand on the sign-off pending list with their
best figure, and are printed as unmet here.

Plots
-----

The plots are drawn by ``scripts/datasheet_plots.py`` from the folder that a
``signoff run`` leaves (``build/signoff/slaqo`` unless you give ``--run``),
and each prints the folder that it was read from under the plot. The script
stops with a message that names the file when one is missing or garbled, and
draws nothing from it. You need the ``doc`` extra of the package::

    pip install -e ".[doc]"
    python3 scripts/frame_waveform.py --corner tt
    python3 scripts/datasheet_plots.py --run build/signoff/slaqo

``scripts/frame_waveform.py`` simulates the one frame of the frame plot
(67 CPU seconds at tt in the run behind the frame plot), which no sign-off
bench keeps. Give
``--corners`` to draw fewer corners than the limits file holds.

.. figure:: datasheet/dnl.png
   :width: 90%

   DNL and INL of both paths at ss_cold, model, from the dnl bench's table of
   the mismatch sample with the largest DNL magnitude (named in the title).
   The HG path ends 25 mV below its threshold of 0.75 V, out of reach of the
   range comparator's offset.

.. figure:: datasheet/sndr.png
   :width: 90%

   Spectrum of 4096 conversions of a 1021-cycle sine on the LG path, 0.5 LSB
   inside full scale, model, one panel per corner with its SNDR. The record
   is coherent, so no window is applied.

.. figure:: datasheet/offset.png
   :width: 90%

   Comparator offset before trim (trim word 16) and after trim, each mismatch
   sample at each corner, extracted core. The word is found at 27 C and 1.2 V
   and held at the corner.

.. figure:: datasheet/trim.png
   :width: 90%

   Front-end offset against trim word on the HG path, the model's parameter
   table at each corner. Each point is built from the offsets measured at
   words 16, 17, 18, 20, 24 and 0 on the analog part with the extracted core.
