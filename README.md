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
 bias (constant gm, start-up) ──vbp─────────────────────────►│ + latch     │
 vcm (2/5 vdda, 50 pF MIM)  ──► top plate and reference side   └─────────────┘
                                                              drawn core
```

The analog cells, one hand-written SPICE file each, are in `cells/`. The
comparator core (preamplifier, trim DAC and latch, `cells/comparator.spice`)
is drawn by `layout/comparator.py` with klayout.db and the kit's PCells, and
every bench that holds it simulates its extraction. The logic is
`rtl/sar_logic.sv`, synthesised by Yosys to the kit's standard cells. The power
bench simulates those cells as transistors, and the other whole-circuit benches
co-simulate the same gate-level netlist in Icarus (`doc/logic_views.rst`).
`model/` holds the real-number SystemVerilog model of the macro, which runs
the same logic in Icarus and takes its DAC weights, front-end offsets, noise
and range offset from block simulations at each bench's own corner and
mismatch sample (`doc/model.rst`). `flow/` takes the logic through the kit's
OpenROAD flow. `python/slaqo` holds the code readout, the production trim
search, the model's parameter writer and the bench measurements.

![Drawn comparator core](doc/comparator-layout.png)

## Results

The clean-clone `.ci/run` of commit ba26cdd on 2026-12-24 (`git clone`,
empty HOME, 8 cores, nothing else on the machine) took about 71 minutes. It
synthesised the logic, passed pytest (410 tests) and the RTL and gate logic
bench (869 of 869 each, and both planted logic bugs caught), ended **SIGNOFF
PASS** on `signoff/comparator.toml`, and caught all 4 planted faults of
`signoff/slaqo.toml`. That configuration ended SIGNOFF FAIL: 29 of its 31
rows were met, and the dnl bench stopped on sample 18 at ss_cold, whose DAC
weights run 0.6 % long, so that neither its conditioning frame nor its ramp
reached the top codes (`doc/failures/dnl-long-full-scale.rst`). Every figure
below comes from that run, except the dnl and missing_codes rows, which name
their own run. "Extracted" means the drawn core's C-only extraction with
every other block as its schematic, and "model" the real-number model with
its parameters from block simulations at the same corner and sample. The
commit after that run, e419945, mends the dnl bench. Its clean-clone run on
2026-12-24, made in the same way, took 4423 s (74 minutes) and exited 0:
pytest 411 passed, the logic bench 869 of 869 on RTL and gates, and **SIGNOFF
PASS** on both configurations, with all 31 rows of `signoff/slaqo.toml` met
(dnl 0.11 to 0.57 LSB over its 20 samples, no missing code) and all 4 of its
planted faults and both layout faults caught. Every other figure of that run
equals the one below, since nothing else changed between the two commits.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| convert_typical, convert_corners | at most 3 LSB | 0 LSB | 0 LSB | 0 LSB | extracted |
| levels_hg, levels_lg (six levels after a trim at 27 C and 1.2 V) | at most 3 LSB | 0, 0 | 0, 0 | 0, 0 | extracted |
| model_hg, model_lg (model against transistors) | at most 2 LSB | 1, 1 | 1, 1 | 1, 1 | model and extracted |
| settling (own row) | at most 0.1 mV | 0.0065 mV | 0.0162 mV | 0.0073 mV | extracted |
| tail_headroom (own row) | at least 100 mV | 295 mV | 173 mV | 408 mV | extracted |
| hold_droop (own row) | within 0.39 mV | -0.034 mV | -0.074 mV | -0.182 mV | extracted |
| hold_droop_low_supply (own row, ff_hot at 1.08 V) | within 0.39 mV | | | -0.195 mV | extracted |
| path_select (20 samples, vthresh 0.5 and 0.75) | within 20 mV | -7.09 to 4.47 mV | -8.59 to 2.72 mV | -5.59 to 5.34 mV | range_latch |
| offset_trimmed (20 samples) | within 1.2 mV | -0.42 to 0.59 mV | -0.58 to 0.33 mV | -0.51 to 1.01 mV | extracted |
| offset_untrimmed (printed) | | -1.31 to 1.74 mV | -1.27 to 1.58 mV | -1.78 to 2.13 mV | extracted |
| decision_memory (own row, 20 samples) | within 0.05 mV | 0.012 to 0.023 mV | 0.008 to 0.023 mV | 0 to 0.008 mV | extracted |
| trim_conversions (20 samples) | at most 12 | 7 to 8 | 7 to 8 | 7 to 9 | model seeded with the extracted core |
| comparator_noise (85 C, estimate with the sampled kT/C) | at most 0.3 mV | 0.208 mV | 0.209 mV | 0.213 mV | extracted |
| dnl, missing_codes (20 samples, both paths, noise-free transfer; run of e419945) | within 0.8 LSB, none | | 0.57 LSB, 0 | | model |
| dnl_nominal, missing_codes_nominal (own rows) | within 0.8 LSB, none | 0.039 LSB, 0 | 0.063 LSB, 0 | 0.008 LSB, 0 | model |
| sndr (stretch) | at least 56 dB | 58.7 dB | 59.6 dB | 57.8 dB | model |
| loop_stability | at least 45 degrees | 81.3 | 82.7 | 80.6 | extracted |
| latch_decision (stretch) | at most 8 ns | | 3.28 ns | | extracted |
| bias_startup (ramps of 1 and 100 us) | at most 5 us | 0 | 0.86 us | 0.33 us | schematic |
| mux_on_resistance (own row) | at most 2 kohm | 0.45 | 1.49 | 0.30 | schematic |
| top_switch_on_resistance (own row) | at most 2 kohm | 0.30 | 0.86 | 0.19 | schematic |
| bit9_time_constant (own row) | at most 6 ns | 1.87 | 4.21 | 1.15 | schematic |
| frontend_offset (own row, trim 16) | within 0.8 mV | -0.141 mV | -0.234 mV | 0.047 mV | extracted |
| preamp_gain (core alone) | 5 to 8 | 6.08 | 6.07 | 5.73 | extracted, `signoff run signoff/comparator.toml` |
| quad_centroid, load_centroid, trim_centroid (own rows) | at most 0.1 um | 0, 0, 0 | | | layout, `signoff/comparator.toml` |
| mirror_coupling (own row) | at most 0.2 fF | 0.12 fF | | | extraction, `signoff/comparator.toml` |
| supply_current | at most 150 uA | 74.8 uA | | | transistors, logic included |
| logic_bench, logic_reset | none | 0 failures, 0 unknown outputs | | | RTL and gates in Icarus |
| flow_setup, flow_hold, flow_drc | at least 0 ns, 0 | +1.12 ns, +0.12 ns, 0 | | | routed simulated netlist, slow corner at maximum RC, fast at minimum |

The drawn core passes DRC and LVS (165 devices, 16 ports) in `signoff run
signoff/comparator.toml`, which also catches both planted layout faults: a
latch reset switch drawn onto the wrong net (LVS) and the input quad slipped
into a side-by-side pair (quad_centroid, 4.82 um). In the same run of
`signoff/slaqo.toml` the reference-switch fault failed frontend_offset, the
inverted-decision logic fault failed logic_bench, bit 3 with half its units
failed dnl_nominal and bit 9 one unit short failed missing_codes_nominal,
each through the model's parameter writer where it is a DAC fault. The
crossing corners are recorded in `doc/crossings.rst` and the power runs at
ss_cold and ff_hot in `doc/logic_views.rst`.

## Commands

Convert a few inputs on the whole circuit at typical and print the words
(344 CPU seconds for three inputs on 2026-12-23; the two minutes aimed at are
not met, see `doc/cpu_time.rst`):

    make convert INPUTS="0.1 0.45 0.78"

Pass the tests (logic synthesis, the drawn core, pytest, the logic bench in
Icarus, and `signoff run` on every configuration in `signoff/`):

    make test

Runs outside CI, each recorded in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make frame-time` | one whole-circuit frame at tt and ss_cold | `doc/cpu_time.rst` |
| `make power-corners` | the power deck, logic as transistors, at ss_cold and ff_hot | `doc/logic_views.rst` |
| `make crossings` | each block's shortest bench at the three crossing corners, and near full-scale conversions at ff, 85 C and 1.08 V | `doc/crossings.rst` |
| `make levels-mismatch` | pedestal and six levels after trim on five mismatch samples at ss_cold and ff_hot | `doc/levels_mismatch.rst` |
| `make layout-picture` | the layout picture in `doc/` | |
| `make flow` | the logic through the kit's OpenROAD flow (also a bench of `signoff/slaqo.toml`) | |
| `make datasheet-frame`, `make datasheet RUN=...` | one frame's waveforms, then the datasheet plots from a signoff run | `doc/datasheet.rst` |

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, to
judge the design against the specification's rows (`signoff help`). Its last
line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which holds
every row not yet met with its best figure and every part not yet built.
`signoff/slaqo.toml` holds the specification's rows on the whole macro, and
`signoff/comparator.toml` judges the drawn core alone (DRC, LVS and its
extraction).

## Documents

- `doc/datasheet.rst`: the macro as you integrate it, with its results and
  main curves.
- `doc/model.rst`: the model, its parameters and how they are simulated.
- `doc/design_review.rst`: the review table of the plan and of the first
  landed circuit, each case with its fix and the run that covers it.
- `doc/convergence.rst`: how far each decision-set figure moves at a tenfold
  tighter reltol.
- `doc/logic_views.rst`: the two views of the logic and their agreement.
- `doc/cpu_time.rst`: the CPU time of one whole-circuit frame.
- `doc/crossings.rst`: the block benches at the crossing corners.
- `doc/failures/`: a short note for each design failure met, with its cause
  and fix.
