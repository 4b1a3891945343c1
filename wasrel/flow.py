"""The wake-up counter through the stock OpenROAD flow on ihp-sg13g2, with its DRC and timing figures."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "wasrel_wakeup"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DERATE_EARLY, DERATE_LATE = 0.95, 1.05

# Whole-chip density rules of the flow's KLayout deck (its $densityRules group). They are met by the fill of
# the macro and the chip around the counter, not by a 150 um block of a few cells, so they are counted apart.
DENSITY_RULES = frozenset({
    "AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i", "TM1.c/d", "TM2.c/d",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
})

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    """A flow run that failed, or a report that is missing or unreadable."""


# REPORTS
def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError:
        raise FlowError(f"no report {path}") from None


def route_violations(log_text, report_text):
    """The detailed router's last violation count, which must match the entries of its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the routing log has no final violation count (DRT-0199)")
    final = int(counts[-1])
    listed = len(re.findall(r"violation type:", report_text))
    if listed != final:
        raise FlowError(f"the router counts {final} violations and its DRC report lists {listed}")
    return final


def antenna_violations(log_text):
    """Nets over the antenna ratio in the last check after routing."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log_text)
    if not counts:
        raise FlowError("the routing log has no antenna check (ANT-0002)")
    return int(counts[-1])


def drc_items(lyrdb_text):
    """Items of a KLayout report database, counted by rule."""
    try:
        database = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report is not readable: {error}") from None
    if database.tag != "report-database" or database.find("items") is None:
        raise FlowError("the KLayout DRC report has no items section")
    counts = {}
    for item in database.find("items"):
        category = item.findtext("category")
        if category is None:
            raise FlowError("a KLayout DRC item has no rule")
        rule = category.strip().strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    slacks = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{len(values)} lines of 'worst slack {kind}' in the timing report, one expected")
        try:
            slack = float(values[0])
        except ValueError:
            raise FlowError(f"worst slack {kind} '{values[0]}' is not a number") from None
        if not math.isfinite(slack):
            raise FlowError(f"worst slack {kind} is {values[0]}: no constrained path")
        slacks[kind] = slack
    return slacks["max"], slacks["min"]


# RUNS
def need(tool):
    if shutil.which(tool) is None:
        raise FlowError(f"{tool} is not on PATH")


def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {result.returncode} (see {log})")


def flow(work, cores):
    """Runs the flow to the final GDS and its DRC, and returns the folders of its results and reports."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "yosys", "openroad", "klayout", "sta"):
        need(tool)
    home = work / "orfs"
    shutil.rmtree(home, ignore_errors=True)
    home.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(home), NUM_CORES=str(cores))
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}"]
    run(make, work / "flow.log", env=environment, cwd=home)
    run(make + ["drc"], work / "drc.log", env=environment, cwd=home)
    tail = Path(PLATFORM, DESIGN, "base")
    return home / "results" / tail, home / "reports" / tail, home / "logs" / tail


def timing(work, results, corner):
    """Worst setup and hold slack at one corner, in OpenSTA on the final netlist and parasitics."""
    platform = Path(os.environ["FLOW_HOME"], "platforms", PLATFORM)
    files = {"netlist": results / "6_final.v", "sdc": results / "6_final.sdc", "spef": results / "6_final.spef",
             "liberty": platform / "lib" / CORNERS[corner]}
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"no {path}")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(design=DESIGN, early=DERATE_EARLY, late=DERATE_LATE, **files))
    log = work / f"sta_{corner}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log)
    text = read(log)
    if re.search(r"^Error", text, re.MULTILINE):
        raise FlowError(f"OpenSTA reported an error at the {corner} corner (see {log})")
    return worst_slacks(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up counter through the stock OpenROAD flow")
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("error: give --work or run under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        results, reports, logs = flow(work, args.cores)
        routed = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        antenna = antenna_violations(read(logs / "5_2_route.log"))
        rules = drc_items(read(reports / "6_drc.lyrdb"))
        slacks = {corner: timing(work, results, corner) for corner in CORNERS}
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    density = sum(count for rule, count in rules.items() if rule in DENSITY_RULES)
    drc = sum(count for rule, count in rules.items() if rule not in DENSITY_RULES)
    for rule, count in sorted(rules.items()):
        print(f"note: KLayout DRC {rule}: {count}{' (density, counted apart)' if rule in DENSITY_RULES else ''}",
              file=sys.stderr)
    print(f"route_violations = {routed}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    print(f"density_violations = {density}")
    print(f"violations = {routed + antenna + drc}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
