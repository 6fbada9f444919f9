"""SNDR of a near full-scale sine on the low-gain path, on the model with this corner's weights and noise."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .decks import BenchError, bench_setting, signoff_seed
from .frontend import PATHS
from .model import Model, ModelError
from .params import write_params

# coherent sampling: a prime number of cycles in a power-of-two record
RECORD = 4096
CYCLES = 1021
# peak of the sine, 0.5 LSB inside the range on both sides
BACKOFF_LSB = 0.5


def sine_levels(vref, record=RECORD, cycles=CYCLES):
    lsb = vref / 1024
    amplitude = vref / 2 - BACKOFF_LSB * lsb
    phase = 2 * np.pi * cycles * np.arange(record) / record
    return vref / 2 + amplitude * np.sin(phase)


def sndr_db(codes, cycles=CYCLES):
    """SNDR in dB of a coherently sampled record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 16 or not 0 < cycles < codes.size // 2:
        raise BenchError(f"a record of {codes.size} codes cannot hold {cycles} cycles")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise BenchError("the record has no signal or no noise at all")
    return 10 * np.log10(signal / rest)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    folder, header, netlist, vdd, vref = bench_setting()

    # weights and noise of this corner; a constant offset only moves the mean
    params = write_params(folder, "lg", header, netlist, Path.cwd(), vdd, vref, signoff_seed(), table=False)
    print(f"sndr: {1e3 * params.comparator_noise:.4f} mV rms at each decision, "
          f"{1e3 * params.sampling_noise:.4f} mV rms once a sample", flush=True)
    model = Model(folder / "model", params)

    # one record, high-gain input held at vdda so that the low-gain path is chosen
    levels = sine_levels(vref)
    print(f"sndr: {RECORD} conversions of a {CYCLES}-cycle sine on the lg path", flush=True)
    frames = [(vdd, level, PATHS["lg"]["threshold"], 16) for level in levels]
    words = model.convert(frames)
    if any(word.range_flag != 1 for word in words):
        raise BenchError("a conversion of the sine came back on the high-gain path")
    codes = np.array([word.code for word in words])
    np.savetxt(folder / "sndr.csv", codes, fmt="%d", header="code")
    result = sndr_db(codes)
    print(f"sndr: enob {(result - 1.76) / 6.02:.2f} bits", flush=True)
    print(f"sndr_db = {result:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ModelError, KeyError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        sys.exit(1)
