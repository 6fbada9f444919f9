The Slaqo model
===============

The model in ``model/`` is the macro in real-number SystemVerilog, run in
Icarus. It has the macro's ports, with the four analog inputs as ``real``, and
it holds the conversion logic of ``rtl/sar_logic.sv`` unchanged, so every
phase and every stored decision comes from the same code that is synthesised.
The analog blocks are one file each:

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - What it does
   * - Range comparator
     - ``range_comparator.sv``
     - On the rising edge of ``rng_clk``, ``rng`` goes high (low-gain path)
       when vin_hg is above vthresh plus ``range_offset`` and a noise draw of
       ``range_noise``
   * - Sampler
     - ``sampler.sv``
     - Follows the selected path with the time constant ``track_tau`` while
       ``sel_hg`` or ``sel_lg`` is high, and holds it plus a noise draw of
       ``sampling_noise`` when ``ts`` falls
   * - DAC
     - ``binary_dac.sv``
     - The DAC level is the sum of ``dac_weight[k]`` over the set bits, in
       volts referred to the input
   * - Comparator
     - ``comparator.sv``
     - On each rising edge of ``latch``, ``cmp`` goes high when the sampled
       input plus ``trim_offset[trim]`` plus a noise draw of
       ``comparator_noise`` is above the DAC level plus half of
       ``decision_memory`` after a held 1, or less half of it after a held 0

The comparator holds its last decision until the next one, also from one
frame into the next, so the first decision of a frame sees the last decision
of the frame before. The noise draws come from ``$dist_normal`` in three
streams (comparator, sampling and range) seeded from the file's seed, so a
run repeats exactly and a change of one noise leaves the others' draws alone. ``python/slaqo/model.py`` compiles
the model once and converts a batch of frames back to back in one vvp run
(2000 frames take under a second). Its ``ModelChannel`` converts one level
at a time for the production trim search and counts the conversions.

Parameters
----------

The model reads one text file of ``name value`` lines. Every entry must be
present exactly once, and a file that lacks one (for example a file written
before ``decision_memory`` existed) is refused by both readers:

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Source
   * - ``vref``
     - reference that the weights belong to
     - the corner
   * - ``dac_weight K``
     - input voltage that bit K balances
     - weight deck on the analog part
   * - ``trim_offset W``
     - channel offset at trim word W, added to the input (positive reads
       codes high)
     - front-end deck on the analog part, six words, the rest by superposition
   * - ``comparator_noise``
     - input-referred rms noise of one decision
     - the noise deck at the corner, its preamplifier and latch shares
   * - ``sampling_noise``
     - rms kT/C noise of one sample, drawn once a conversion
     - the noise deck at the corner, its sampling share
   * - ``decision_memory``
     - trip point after a held 1 less the trip point after a held 0, either
       sign
     - the offset bench's deck on the core at the corner
   * - ``range_offset``
     - range trip point less the threshold
     - the range deck at the path's threshold
   * - ``range_noise``
     - rms noise of the range decision
     - not estimated, written as 0
   * - ``track_tau``
     - tracking time constant
     - the tracking budget, 13.5 ns
   * - ``seed``
     - noise seed
     - the mismatch sample's seed, 0 for the nominal run

``python/slaqo/params.py`` writes the file from simulations at the bench's
own corner and mismatch sample, through the netlist that signoff writes, so
the drawn comparator arrives as its extraction. Nothing is kept between
benches. The DAC weights and the front-end offsets come from decks that
instantiate the whole analog part first, so their devices draw the mismatch
that they draw in the whole-circuit decks. The noise, memory and range decks
hold their block alone, so their devices draw the same seed's mismatch in
another order. The memory is the gap at trim 16, searched to 0.004 mV about
that word's trip point, at the corner's supply and temperature.

Noise
~~~~~

The noise deck (``benches/noise.sp``) prints three shares of the
comparator's input-referred noise, in mV rms at the bench's temperature:

.. list-table::
   :header-rows: 1

   * - Share
     - How it is estimated
     - Drawn
   * - ``preamp_mv``
     - ``.noise`` on the core with the latch in reset, output noise from
       1 kHz to 10 GHz over the low-frequency gain
     - at every decision
   * - ``latch_mv``
     - kT/C of the latch's 29 fF integration nodes over the preamplifier gain
     - at every decision
   * - ``sampling_mv``
     - kT/C of the top plate plus kT/C of the reference capacitor, each
       capacitance from an ``.ac`` current probe of its node at 1 MHz
     - once a sample

The core's inputs sit on the capacitances that they meet in a conversion:
the positive input on the reference capacitor and the negative input on the
top plate of the capdac array, with the bottom plates on vss. Each plate is
biased at vcm through a 300 Mohm resistor with ``noisy=0``, because the
plates float in hold and a resistor's noise there belongs to no circuit of
the converter. The capacitances come from the cells and include the core's
input, so a change of the array, the reference capacitor or the pair reaches
the figure. The noise of the on DAC switches in the bottom-plate paths is
not in the estimate.

``input_mv`` is the root sum of squares of the three, and the
comparator_noise row holds it to 0.3 mV at 85 C. The parameter writer gives
the model the preamplifier and latch shares together as
``comparator_noise`` and the sampling share as ``sampling_noise``, and it
refuses a deck output whose ``input_mv`` is not the root sum of squares of
its shares. The charge on the plates is frozen when the sampling switches
open, so every decision of a conversion sees the same draw, while the
preamplifier and latch noise is new at each decision. The deck refers every
share to the core's input, so the writer divides both parameters by the
input share, as it does the carries, to give them in input volts.

The production trim search of the levels benches runs on a second model at
27 C and 1.2 V, whose offset table comes from the same front-end deck run at
that temperature and supply on the corner's process and sample, with every
other parameter the corner's. The levels are then converted at the corner
with the word that it finds.

DAC weights
~~~~~~~~~~~

The weight deck samples an input with the top plate at vcm, opens it, and
steps the DAC through the carry of each bit: code A holds the bit, code B
one less holds every bit below it, and the deck reads the top plate at A, B
and A again, 20 ns each, with the latch in reset. A minus B is one bit's
weight less all the weights below it, so the weights follow from bit 0
upwards. Two more runs sample the input 8 LSB either side of mid scale and
give the input's share of the top-plate charge, which turns top-plate volts
into input volts.

Each carry is taken with the input sampled half an LSB below code A, so the
top plate sits at balance as it does at a decision. A first version took
every carry at a mid-scale input. The preamplifier pair's gate capacitance
falls when the top plate is far from balance, and that version read the
carry of bit 8 20 % high at 166 mV from balance (build/dev runs of
2026-12-23 at tt on the schematic core). Reading A twice around B cancels the
slow drift of the floating top plate. The carries moved by at most 0.02 LSB
at a tenfold tighter ``reltol``, and the input share by 0.02 % between reads
20 and 30 ns after the codes settle (the same runs).

Front-end offset against trim word
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The front-end deck (the analog part with the DAC held at code 512 and bench
sources on the logic's pins) bisects the input for the comparator's flip at
trim words 16, 17, 18, 20, 24 and 0, in 9 steps over +-24 mV (0.094 mV). The
trim DAC's five bit weights follow from those six offsets, and every other
word is their sum. The model's offset at a word is the weight of bit 9 less
the transition found and less the ideal level of code 512, so the sampler's
charge injection and the top-plate switch are in it.

Agreement with the transistors
------------------------------

levels_hg and levels_lg convert the pedestal and six levels on the whole
circuit and on the model at the same trim word, and print the largest code
difference as ``model_error_lsb`` (rows model_hg and model_lg, at most 2
LSB). In ``signoff sim signoff/slaqo.toml levels_hg levels_lg`` runs of
2026-12-23 (build/dev, extracted core) the high-gain path read 1, 1 and 2 LSB
at tt, ss_cold and ff_hot. The transistors read about 1 LSB higher than the
model at the lower levels at every corner (code 193 against 191 at ff_hot for
a level at the centre of code 192). The front-end offset that seeds the
model comes from one decision after sampling, with the latch's output held
from the operating point, while in a conversion the comparator has decided
up to nine times before, so the trip point moves with the decisions held
before it (``doc/failures/comparator-memory.rst``). Those runs predate
``decision_memory``, with which the model now carries that shift.

DNL and missing codes
---------------------

The dnl bench takes its figures from the model's noise-free transfer, with
the DAC weights of the bench's own corner and sample and both
``comparator_noise`` and ``sampling_noise`` set to 0 for the run. Noise is
left to the sndr bench. On each path a coarse
ramp from 2 LSB below zero to 2 LSB past the path's last code (927 on the
high-gain path, 25 mV below its threshold, and 1023 on the low-gain path)
brackets every transition within half an LSB. Six rounds of bisection then
place each transition on a grid of 1/128 LSB, all transitions of a round in
one model run, so a code width is known within 0.008 LSB. A code is missing
when its width is below one grid step. The end codes count as missing when
no input on the ramp reaches them, although their widths are not measured.

Because the first decision of a frame holds the last decision of the frame
before, each level is converted after a conditioning frame that leaves the
comparator holding a 0 (an input at zero), and again after one that leaves
it holding a 1 (low-gain full scale). Both transfers are measured, and the
rows take the larger DNL and every code missing from either. That is about
62,000 conversions for both paths, a little less than the code-density ramp
at 32 hits a code that it replaced.

Production trim on the model
----------------------------

The offset bench measures the core's trip points at six trim words at 27 C
and 1.2 V, builds the table of all 32 words from them, and runs the
production search of ``python/slaqo/trim.py`` on the model with ideal DAC
weights, that table and the noise of the comparator_noise limit (0.3 mV).
The word that it finds is the word at which after_mv is measured at the
corner, and the number of conversions is ``trim_conversions``. The levels
benches do the same with the front end's table and the model of their own
sample.

The search reads the code at trim 16 and predicts the word from it with the
step and polarity of the table. It then walks to the sign change at the
pedestal, each reading closing one end of the bracket and predicting the
next word from its code, so the walk ends within 32 readings. Five
conversions at half a step either side of the pedestal then vote between the
two words about the sign change, and the majority decides. Without noise and
at the assumed step the search needs 8 conversions. It stops after its votes
whatever they say, so the count that it prints is exactly what the channel
needed and is never cut at the row's limit of 12. On 500 seeded synthetic
channels with 0.3 mV of noise and a step within 20 % of the assumed one
(``tests/test_trim.py``) it needed 7 to 10 conversions, and the worst chosen
word was 0.76 mV from zero.
