"""The datasheet's plots, from recorded runs: each figure names the run that it was drawn from."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wasrel.waves import WaveError, read_wrdata, signal  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.6)
DPI = 110


class PlotError(Exception):
    """A record that is missing or can't be read."""


# RECORDS
def model_figures(path):
    try:
        corners = json.loads(Path(path).read_text())["corners"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise PlotError(f"{path}: no model figures ({error})") from None
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise PlotError(f"{path}: no model figures at {missing}")
    return corners


def bench_figures(path, bench):
    """{corner: {name: [values]}} of one bench's line at each corner in runs/signoff_figures.txt."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^{bench} (\w+): (.*)$", line)
        if not match:
            continue
        values = {}
        for name, value in re.findall(r"(\w+) = (\S+)", match.group(2)):
            try:
                values.setdefault(name, []).append(float(value))
            except ValueError:
                raise PlotError(f"{path}: '{name} = {value}' is not a number") from None
        found[match.group(1)] = values
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{path}: no {bench} figures at {missing}")
    return found


def trim_grid(path):
    """{corner: (code, [(vdd, temp, MHz)])} from the trim bench's grid in runs/trim_grid.txt."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    grids, corner = {}, None
    for line in text.splitlines():
        head = re.match(r"^(\w+):$", line)
        point = re.match(r"^code\s+(\d+) ([\d.]+) V\s+(-?[\d.]+) C: ([\d.]+) MHz$", line)
        if head:
            corner = head.group(1)
            grids[corner] = (None, [])
        elif point and corner:
            code = int(point.group(1))
            grids[corner] = (code, grids[corner][1] + [tuple(float(point.group(i)) for i in (2, 3, 4))])
    missing = [c for c in CORNERS if c not in grids or len(grids[c][1]) != 9]
    if missing:
        raise PlotError(f"{path}: no whole trim grid at {missing}")
    return grids


# PLOTS
def frequency_against_code(model, transistor, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        own = model[corner]
        row = next(r for r in own["grid"] if (r["vdd"], r["temp"]) == (own["vdd"], own["temp"]))
        axes.plot(range(32), row["mhz"], color=COLOURS[corner],
                  label=f"{corner} ({own['vdd']:g} V, {own['temp']:g} C), model")
        points = transistor[corner]
        codes = [0, 16, 31]
        values = [points[f"transistor_mhz_code{c}"][0] for c in codes]
        axes.plot(codes, values, "o", color=COLOURS[corner], markerfacecolor="none")
    axes.axhline(48.0, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Frequency against trim code: model lines, extracted-core points", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, "runs/model_figures.json (make model-record); points: model bench, make record",
                fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def frequency_after_trim(model, trimmed, out):
    figure, panels = plt.subplots(1, 3, figsize=(9.0, 3.4), sharey=True)
    for axes, corner in zip(panels, CORNERS):
        code = model[corner]["code"]
        for vdd, style in ((1.08, ":"), (1.2, "-"), (1.32, "--")):
            rows = sorted((r for r in model[corner]["grid"] if r["vdd"] == vdd), key=lambda r: r["temp"])
            axes.plot([r["temp"] for r in rows], [r["mhz"][code] for r in rows], style, color=COLOURS[corner],
                      label=f"{vdd:g} V model, code {code}")
        tcode, points = trimmed[corner]
        for vdd, temp, mhz in points:
            axes.plot(temp, mhz, "o", color="black", markersize=3)
        axes.set_title(f"{corner}: model code {code}, extracted code {tcode}", fontsize=8)
        axes.axhspan(48 * 0.97, 48 * 1.03, color="grey", alpha=0.12)
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6)
    panels[0].set_ylabel("frequency (MHz)")
    figure.text(0.01, 0.01, "lines: runs/model_figures.json (make model-record); dots: trim bench on the "
                "extracted core, runs/trim_grid.txt (make record); band: 48 MHz +/- 3%", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def wake_up(wave_path, out, release=20e-9):
    try:
        waves = read_wrdata(wave_path)
        time = signal(waves, "time")
        traces = [(name, signal(waves, f"v({name})")) for name in ("clk_raw", "clk", "ready")]
    except WaveError as error:
        raise PlotError(str(error)) from None
    figure, axes = plt.subplots(figsize=SIZE)
    for offset, (name, values) in enumerate(traces):
        axes.plot(time * 1e9, values - 1.5 * offset, linewidth=0.8, label=name)
    axes.axvline(release * 1e9, color="grey", linewidth=0.8)
    axes.text(release * 1e9 + 3, 0.6, "pd released", fontsize=7, color="grey")
    axes.set_yticks([0.6 - 1.5 * i for i in range(len(traces))], [name for name, _ in traces])
    axes.set_xlabel("time (ns)")
    axes.set_title("Wake-up at tt, 1.2 V, 27 C (extracted core, counter in Icarus)", fontsize=10)
    axes.grid(alpha=0.3, axis="x")
    figure.text(0.01, 0.01, "osc bench at tt, make record (build/signoff/wasrel/spec/osc/tt)", fontsize=6,
                color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def layout(gds, out, properties):
    import klayout.db as db
    import klayout.lay as lay

    if not Path(gds).is_file():
        raise PlotError(f"no layout {gds}; run make layout")
    if not Path(properties).is_file():
        raise PlotError(f"no layer properties {properties}; is PDK_ROOT right?")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.save_image_with_options(str(out), 700, 700, 0, 0, 0, db.DBox(), False)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/figures")
    parser.add_argument("--wave", default="build/signoff/wasrel/spec/osc/tt/osc_wave.txt")
    parser.add_argument("--gds", default="build/layout/wasrel_core.gds")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        model = model_figures("runs/model_figures.json")
        frequency_against_code(model, bench_figures("runs/signoff_figures.txt", "model"), out / "frequency_code.png")
        frequency_after_trim(model, trim_grid("runs/trim_grid.txt"), out / "frequency_trimmed.png")
        wake_up(args.wave, out / "wake_up.png")
        layout(args.gds, out / "core_layout.png", Path(args.pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
