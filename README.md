# Slaqo

Slaqo is a 10-bit, 1 MS/s successive-approximation ADC hard macro on IHP
SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C) for one SiPM readout
channel of a space-borne scintillating-fibre tracker. It takes the held
high-gain and low-gain shaper outputs, decides the path with a clocked range
comparator before sampling (so the range bit costs no conversion cycle),
converts the chosen one in a 16-cycle frame of a 16 MHz clock, and returns an
11-bit word: dout[10] is the range flag (1 = low gain), dout[9:0] the code,
with a one-cycle `valid` strobe. A 5-bit current trim DAC in the comparator's
preamplifier load takes the production offset trim.

## Block diagram

```
 vthresh ──[RC]──┐
                 ▼
 vin_hg ──┬──► range_latch ──rng──┐
          │                       ▼
          │        clk,rst_n ► sar_logic (sg13g2 cells) ──► dout[10:0], valid
          │        start          │ sel_hg/sel_lg, trk, ts, dac[9:0], latch
          ▼                       ▼                              ▲ cmp
 vin_hg ─[T-switch]─┐        sampler: bottom-plate TGs,          │
 vin_lg ─[T-switch]─┴─ bus ─► vref/vss switches, top and    ┌────┴──────────┐
                              reference switches ──► capdac ─top─►│ comparator  │
                                                     (1024 x 2.17 fF) ref─►│ preamp      │
 vref ──► decap (10 pF+)                                    │ + trimdac   │◄─ trim[4:0]
 bias (constant gm, start-up) ──vbp, vbn────────────────────►│ + latch     │
 vcm (vdda/3, 50 pF MIM) ──► top plate and reference side   └─────────────┘
```

Cells, one hand-written SPICE file each, are in `cells/`; the logic is
`rtl/sar_logic.sv`, synthesised by Yosys to the kit's standard cells and
simulated as their transistors. `python/slaqo` holds the code readout, the
production trim search and the bench measurements.

## Results

Figures of the clean-clone CI run of 2026-12-22 (`.ci/run` at commit
6d7715c, 77 minutes on 8 cores; verdict SIGNOFF FAIL, for the reasons given
below), except where a row names a later `signoff sim` run. Unmet rows and
unbuilt parts are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| convert_typical (whole circuit, transistors) | at most 3 LSB | 1 LSB | | | met |
| convert_corners | at most 3 LSB | 1 LSB | 1 LSB (3) | 1 LSB (3) | met |
| levels_hg, levels_lg (six levels after trim) | at most 3 LSB | 1, 1 | 1, 1 | 1, 1 | met |
| path_select (20 samples, vthresh 0.5 and 0.75) | within 20 mV | | worst -8.4 mV over all | | met |
| offset_trimmed (20 samples, word found at 27 C) | within 1.2 mV | 0.37 mV | 1.07 mV | -2.68 mV (1) | pending |
| comparator_noise (85 C, estimate) | at most 0.3 mV | 0.362 mV | 0.368 mV | | pending |
| supply_current | at most 150 uA | 46.1 uA | | | met |
| bias_startup (ramps of 1 and 100 us) | at most 5 us | | worst 0.019 us | | met |
| latch_decision (stretch, 0.4 mV) | at most 8 ns | | 1.39 ns | | met |
| mux_on_resistance (own row) | at most 2 kohm | 1.01 | 5.87 | 0.19 | pending |
| top_switch_on_resistance (own row) | at most 2 kohm | 0.35 | 0.38 | 0.36 | met |
| bit9_time_constant (own row) | at most 6 ns | 1.87 | 4.21 | 1.14 | met |
| frontend_offset (own row, trim 16) | within 0.8 mV | 0.70 mV | 0.25 mV | -0.03 mV | met |
| settling (own row) | at most 0.1 mV | 0.049 mV (2) | 0.090 mV (3) | 0.061 mV (3) | met |
| model, dnl, missing codes, sndr, trim conversions, logic bench, flow | | | | | not built |

(1) `signoff sim signoff/slaqo.toml offset --corner ff_hot` after the deck
moved to gear integration; in the CI run one ff_hot sample stopped with
"timestep too small". (2) The CI run's tt convert data read again by the
measurement as it stands now. (3) `signoff sim signoff/slaqo.toml convert
--corner ss_cold` and `--corner ff_hot` on 2026-12-22, after the configuration gained the logic
cell's schematic key. In the CI run, three items failed outside the
pending list: settling stopped on a missing schematic key for the logic cell
(added since; it also stopped convert_corners, which was listed), one offset sample stopped on a time
step (the deck now uses gear integration, which then showed the ff_hot miss
above), and mux_on_resistance missed at ss_cold. Each is now fixed in the
configuration or listed in `signoff/pending`; no CI run has yet been made on
that state.

## Commands

Convert a few inputs on the whole circuit at typical and print the words (about
7 CPU minutes a frame):

    make convert INPUTS="0.1 0.45 0.78"

Pass the tests (logic synthesis, pytest, the logic bench in Icarus, and
`signoff run` on every configuration in `signoff/`):

    make test

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, to
judge the design against the specification's rows (`signoff help`). Its last
line is the verdict; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which holds every
row not yet met with its best figure and every part not yet built.

## Documents

- `doc/design_review.rst`: the review table of the plan, each case with its fix
  and the run that covers it.
- `doc/cpu_time.rst`: the CPU time of one whole-circuit frame.
- `doc/failures/`: a short note for each design failure met, with its cause
  and fix.
