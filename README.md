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

RESULTS_TABLE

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
