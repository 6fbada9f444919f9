"""Logic bench and reset test around the model, on both views of the logic."""

import argparse
import os
import re
import sys
from pathlib import Path

from .model import ROOT, ModelError, compile_bench, run_vvp

BENCH = ROOT / "tests" / "logic" / "tb_logic.sv"
RESET_TEST = ROOT / "tests" / "logic" / "tb_reset.sv"
PARAMS = ROOT / "tests" / "cases" / "model_logic.params"
VIEWS = ("rtl", "gates")


class BenchError(RuntimeError):
    pass


def figure(text, name, source):
    """Return the one integer printed as 'name = N'."""
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{source} printed {len(values)} '{name} =' lines, expected one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{source} printed {name} = {values[0]}, not a count")
    return int(values[0])


def progress(text, view):
    for line in text.splitlines():
        if line.startswith(("FAIL", "tb_logic: ", "tb_reset: ")):
            print(f"logicbench: {view}: {line}")


def run_logic_bench(work, view="rtl", params=PARAMS):
    """Run the self-checking bench; return (failures, checks)."""
    source = f"tb_logic ({view})"
    print(f"logicbench: compiling {source}", flush=True)
    vvp = compile_bench("tb_logic", BENCH, Path(work) / f"logic_{Path(view).stem}", view)
    text = run_vvp(vvp, [f"+params={params}"], vvp.with_suffix(".log"))
    progress(text, view)
    failures = figure(text, "failures", source)
    checks = figure(text, "checks", source)
    if checks == 0:
        raise BenchError(f"{source} made no checks")
    print(f"logicbench: {source}: {failures} of {checks} checks failed", flush=True)
    return failures, checks


def run_reset_test(work, view="rtl", params=PARAMS):
    """Run the reset test; return the number of output bits left unknown."""
    source = f"tb_reset ({view})"
    print(f"logicbench: compiling {source}", flush=True)
    vvp = compile_bench("tb_reset", RESET_TEST, Path(work) / f"reset_{Path(view).stem}", view)
    text = run_vvp(vvp, [f"+params={params}"], vvp.with_suffix(".log"))
    progress(text, view)
    unknown = figure(text, "unknown_outputs", source)
    print(f"logicbench: {source}: {unknown} output bits unknown after reset", flush=True)
    return unknown


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m slaqo.logicbench", description=__doc__)
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "logicbench" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "logicbench"
    parser.add_argument("--work", type=Path, default=default_work, help="folder for the compiled benches")
    parser.add_argument("--params", type=Path, default=PARAMS, help="model parameters of the logic bench")
    parser.add_argument("--strict", action="store_true",
                        help="also exit non-zero when a check fails or an output is unknown")
    options = parser.parse_args(argv)

    failures = checks = unknown = 0
    try:
        for view in VIEWS:
            view_failures, view_checks = run_logic_bench(options.work, view, options.params.resolve())
            failures += view_failures
            checks += view_checks
        for view in VIEWS:
            unknown += run_reset_test(options.work, view, options.params.resolve())
    except (ModelError, BenchError) as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    if options.strict and (failures or unknown):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
