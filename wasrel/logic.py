"""Wake-up counter logic: the cocotb bench around the oscillator's clocks and the Icarus reset test."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from wasrel.wakeup_stimulus import Clock

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wasrel_wakeup.sv"
RESET_BENCH = ROOT / "benches" / "wasrel_wakeup_reset.sv"
CASES = 200             # releases for each clock
SEED = 4817
FIELDS = {"corner": str, "code": int, "start_ns": float, "period_ns": float, "jitter_ps": float}


class LogicError(Exception):
    """A logic run that could not be made or read."""


# CLOCKS FILE
def read_clocks(path):
    """The oscillator's clocks as a list of Clock, each entry checked."""
    try:
        entries = json.loads(Path(path).read_text())
    except OSError as error:
        raise LogicError(f"cannot read clocks file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise LogicError(f"clocks file {path} is not JSON: {error}") from None
    # a generated record wraps the list with the name of its generator
    if isinstance(entries, dict) and set(entries) == {"generated_by", "clocks"}:
        entries = entries["clocks"]
    if not isinstance(entries, list) or not entries:
        raise LogicError(f"clocks file {path} must hold a non-empty list of clocks")
    return [clock_entry(entry, index, path) for index, entry in enumerate(entries)]


def clock_entry(entry, index, path):
    where = f"clocks file {path}, entry {index}"
    if not isinstance(entry, dict):
        raise LogicError(f"{where} is not an object")
    if isinstance(entry.get("corner"), str):
        where += f" ({entry['corner']})"
    missing = [name for name in FIELDS if name not in entry]
    unknown = [name for name in entry if name not in FIELDS]
    if missing or unknown:
        raise LogicError(f"{where}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")

    values = {}
    for name, kind in FIELDS.items():
        value = entry[name]
        if kind is str:
            if not isinstance(value, str) or not value.strip():
                raise LogicError(f"{where}: corner must be a non-empty string, got {value!r}")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise LogicError(f"{where}: code must be an integer, got {value!r}")
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LogicError(f"{where}: {name} must be a finite number, got {value!r}")
            value = float(value)
        values[name] = value

    if not 0 <= values["code"] <= 31:
        raise LogicError(f"{where}: code {values['code']} is outside the 5-bit trim range 0 to 31")
    if values["period_ns"] <= 0:
        raise LogicError(f"{where}: period_ns must be positive, got {values['period_ns']}")
    if values["start_ns"] <= 0:
        raise LogicError(f"{where}: start_ns must be positive, got {values['start_ns']}")
    # A jitter beyond a tenth of the period is no longer a clock this bench can model.
    if not 0 <= values["jitter_ps"] <= 100 * values["period_ns"]:
        raise LogicError(f"{where}: jitter_ps must lie between 0 and a tenth of the period, got {values['jitter_ps']}")
    return Clock(**values)


# RESULTS
def printed(text, name):
    """The one integer printed as 'name = N' in a log."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"{len(values)} lines of '{name} = N' in the log, one expected")
    try:
        return int(values[0])
    except ValueError:
        raise LogicError(f"'{name} = {values[0]}' is not a count") from None


def bench_result(path, clocks):
    """Cases, checks and failures summed from the bench's result file, which must cover every clock."""
    try:
        results = json.loads(Path(path).read_text())
    except OSError:
        raise LogicError(f"the bench wrote no result file {path}") from None
    except json.JSONDecodeError as error:
        raise LogicError(f"result file {path} is not JSON: {error}") from None
    if not isinstance(results, list) or len(results) != len(clocks):
        raise LogicError(f"result file {path} must hold one entry for each of the {len(clocks)} clocks")
    totals = [0, 0, 0]
    for result, clock in zip(results, clocks):
        if not isinstance(result, dict) or (result.get("corner"), result.get("code")) != (clock.corner, clock.code):
            raise LogicError(f"result file {path} does not follow the clocks file at {clock.corner}")
        counts = [result.get(name) for name in ("cases", "checks", "failures")]
        if not all(isinstance(count, int) and not isinstance(count, bool) and count >= 0 for count in counts):
            raise LogicError(f"result file {path}: cases, checks and failures at {clock.corner} must be counts")
        if counts[0] == 0 or counts[1] == 0:
            raise LogicError(f"the bench ran no cases or checks at {clock.corner}")
        totals = [total + count for total, count in zip(totals, counts)]
    return tuple(totals)


# RUNS
def need(tool):
    if shutil.which(tool) is None:
        raise LogicError(f"{tool} is not on PATH; the counter is simulated in Icarus")


def run_reset(work):
    """unknown_outputs from the plain SystemVerilog reset test."""
    need("iverilog")
    need("vvp")
    folder = work / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    log = folder / "reset.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "wasrel_wakeup_reset",
                               str(RTL), str(RESET_BENCH)], capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise LogicError(f"iverilog failed on the reset test (see {log})")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} on the reset test (see {log})")
    if printed(run.stdout, "checks") == 0:
        raise LogicError("the reset test made no checks")
    return printed(run.stdout, "unknown_outputs")


def run_bench(work, clocks_path, clocks, cases, seed):
    """Cases, checks and failures of the cocotb bench, over every clock."""
    need("iverilog")
    need("vvp")
    from cocotb_tools.runner import get_results, get_runner

    folder = work / "bench"
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    xml = folder / "results.xml"
    for stale in (result, xml):
        stale.unlink(missing_ok=True)
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="wasrel_wakeup", build_dir=folder, always=True,
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit):
        raise LogicError(f"iverilog failed on the counter (see {folder / 'build.log'})") from None
    environment = {"WASREL_CLOCKS": str(Path(clocks_path).resolve()), "WASREL_CASES": str(cases),
                   "WASREL_SEED": str(seed), "WASREL_RESULT": str(result)}
    try:
        runner.test(test_module="wasrel.wakeup_bench", hdl_toplevel="wasrel_wakeup", build_dir=folder,
                    results_xml=str(xml), extra_env=environment, log_file=folder / "bench.log")
    except (RuntimeError, SystemExit):
        raise LogicError(f"the cocotb bench did not run to its end (see {folder / 'bench.log'})") from None
    try:
        tests, failed = get_results(xml)
    except RuntimeError as error:
        raise LogicError(f"no cocotb results: {error}") from None
    if tests != 1 or failed:
        raise LogicError(f"the cocotb bench stopped on an error (see {folder / 'bench.log'})")
    return bench_result(result, clocks)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up counter bench and reset test in Icarus")
    parser.add_argument("--clocks", required=True, help="JSON list of the oscillator's clocks")
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cases", type=int, default=CASES, help="releases for each clock")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("error: give --work or run under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = Path(work).resolve()
    try:
        if args.cases < 1:
            raise LogicError("--cases must be at least 1")
        clocks = read_clocks(args.clocks)
        unknown_outputs = run_reset(work)
        cases, checks, failures = run_bench(work, args.clocks, clocks, args.cases, args.seed)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"cases = {cases}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
