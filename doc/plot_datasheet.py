#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py   Datasheet curves from named run folders
# ==============================================================================
"""Usage:
    plot_datasheet.py wake FOLDER OUT.png [--model] [--no-control]
    plot_datasheet.py detector FOLDER OUT.png
    plot_datasheet.py vco FOLDER OUT.png

wake reads FOLDER/wake.dat (and FOLDER/model_wake.csv with --model),
detector reads FOLDER/pd_curve.csv, and vco reads the run logs of a
'signoff sim ... vco_free' run under FOLDER/spec/vco_free/CORNER/.
"""

import argparse
import csv
import os
import re
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import edges  # noqa: E402

LIMITS = os.path.join(HERE, "..", "signoff", "fatrill.limits.toml")
MODEL_COLUMNS = ["time_ns", "control_v", "phase_error_ps", "lock_ind", "ready"]
CURVE_COLUMNS = ["phase_deg", "output_v"]
VCO_FIGURES = ["f_ghz_code0", "f_ghz_code1", "f_ghz_code2", "f_ghz_code3", "f_lo_ghz", "f_hi_ghz"]
INPUT_RANGE_GHZ = (1.14, 1.26)


class PlotError(Exception):
    """An input of a plot is missing or cannot be read."""


# ==============================================================================
# Readers
# ==============================================================================
def read_csv(path, columns, minimum_rows=2):
    """Columns of a CSV file whose header must be exactly the names given."""
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != columns:
        raise PlotError(f"{path}: header is not {','.join(columns)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(columns):
            raise PlotError(f"{path}:{number}: {len(row)} fields, the header has {len(columns)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number") from None
    if len(values) < minimum_rows:
        raise PlotError(f"{path}: fewer than {minimum_rows} data rows")
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: non-finite value")
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_model_wake(path):
    model = read_csv(path, MODEL_COLUMNS)
    if np.any(np.diff(model["time_ns"]) <= 0):
        raise PlotError(f"{path}: time does not increase")
    return model


def read_curve(path):
    curve = read_csv(path, CURVE_COLUMNS, minimum_rows=5)
    if np.any(np.diff(curve["phase_deg"]) <= 0):
        raise PlotError(f"{path}: phase does not increase")
    return curve


def read_wake(path, control=True):
    """Transistor wake: time, control, ring-averaged phase error, enable, ready."""
    try:
        vectors = edges.load(path)
        time = edges.vector(vectors, "time")
        source = edges.vector(vectors, "src")
        middle = 0.5 * (np.min(source) + np.max(source))
        period = edges.mean_period(edges.crossings(time, source, middle))
        reference = edges.differential(vectors, "ref_p", "ref_n")
        output = edges.differential(vectors, "vco_p", "vco_n")
        times, errors = edges.phase_error(edges.crossings(time, reference, 0.0),
                                          edges.crossings(time, output, 0.0), period)
        times, errors = edges.ring_average(times, errors)
        enable = edges.vector(vectors, "en")
        rises = edges.crossings(time, enable, 0.5 * float(np.max(enable)))
        if len(rises) != 1:
            raise PlotError(f"{path}: en must rise exactly once")
        times, errors = edges.window(times, errors, rises[0], time[-1])
        wake = {"time": time, "enable": enable,
                "ready": edges.vector(vectors, "ready"), "error_time": times,
                "error": errors, "period": period}
        if control:
            wake["control"] = edges.differential(vectors, "vc_p", "vc_n")
    except edges.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    return wake


def corner_names(limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    return {corner["name"]: corner.get("params", {}).get("coarse") for corner in corners}


def read_vco_runs(folder, corners):
    """Figures of vco_free for each corner, from its run logs."""
    top = os.path.join(folder, "spec", "vco_free")
    if not os.path.isdir(top):
        raise PlotError(f"no vco_free runs under {top}")
    found = {}
    for point in sorted(os.listdir(top)):
        corner = next((name for name in sorted(corners, key=len, reverse=True)
                       if point == name or point.startswith(name + "_")), None)
        if corner is None:
            raise PlotError(f"{point}: not a corner of the limits")
        if point != corner:
            raise PlotError(f"{point}: a vco_free run with conditions beyond its corner")
        log = os.path.join(top, point, "run.log")
        if not os.path.isfile(log):
            raise PlotError(f"no run log {log}")
        figures = {}
        with open(log) as handle:
            for line in handle:
                match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
                if match and match.group(1) in VCO_FIGURES:
                    if match.group(1) in figures:
                        raise PlotError(f"{log}: {match.group(1)} printed twice")
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise PlotError(f"{log}: {line.strip()!r} is not a number") from None
        missing = [name for name in VCO_FIGURES if name not in figures]
        if missing:
            raise PlotError(f"{log}: no {', '.join(missing)}")
        if not all(0.1 < value < 10 for value in figures.values()):
            raise PlotError(f"{log}: a frequency outside 0.1 to 10 GHz")
        found[corner] = figures
    if not found:
        raise PlotError(f"no corner under {top}")
    return found


# ==============================================================================
# Plots
# ==============================================================================
def figure(rows, height):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    fig, axes = pyplot.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)
    return pyplot, fig, [axis for (axis,) in axes]


def save(pyplot, fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=90, metadata={"Software": None})
    pyplot.close(fig)


def plot_wake(wake, out, model=None):
    panels = (["control"] if "control" in wake else []) + ["error", "ready"]
    pyplot, fig, axes = figure(len(panels), 1.6 * len(panels) + 0.6)
    axis = dict(zip(panels, axes))
    time_ns = wake["time"] * 1e9
    if "control" in axis:
        axis["control"].plot(time_ns, wake["control"], lw=0.8, label="transistors")
        if model is not None:
            axis["control"].plot(model["time_ns"], model["control_v"], lw=0.8, label="model")
        axis["control"].set_ylabel("vc_p - vc_n (V)")
    half = wake["period"] / 2 * 1e12
    axis["error"].plot(wake["error_time"] * 1e9, wake["error"] * 1e12, lw=0.8, label="transistors")
    if model is not None:
        axis["error"].plot(model["time_ns"], model["phase_error_ps"], lw=0.8, label="model")
    axis["error"].set_ylim(-half * 1.05, half * 1.05)
    axis["error"].set_ylabel("phase error (ps)")
    axis["ready"].plot(time_ns, wake["enable"], lw=0.8, color="0.6", label="en")
    axis["ready"].plot(time_ns, wake["ready"], lw=0.8, label="ready")
    if model is not None:
        supply = float(np.max(wake["enable"]))
        axis["ready"].plot(model["time_ns"], model["ready"] * supply, lw=0.8, ls="--",
                           drawstyle="steps-post", label="model ready")
    axis["ready"].set_ylabel("(V)")
    axis["ready"].set_xlabel("time (ns)")
    for one in axes:
        one.grid(True, lw=0.3)
        one.legend(fontsize=7, loc="upper right")
    save(pyplot, fig, out)


def plot_detector(curve, out):
    pyplot, fig, (axis,) = figure(1, 2.8)
    axis.plot(curve["phase_deg"], curve["output_v"], lw=1.0)
    axis.axhline(0, color="0.5", lw=0.5)
    axis.axvline(90, color="0.5", lw=0.5, ls=":")
    axis.set_xlabel("phase of the VCO against the shaped input (deg)")
    axis.set_ylabel("filter output, differential (V)")
    axis.grid(True, lw=0.3)
    save(pyplot, fig, out)


def plot_vco(figures, codes, out):
    pyplot, fig, (axis,) = figure(1, 3.2)
    axis.axhspan(*INPUT_RANGE_GHZ, color="0.9", label="input range")
    for corner, values in sorted(figures.items(), key=lambda item: list(codes).index(item[0])):
        frequencies = [values[f"f_ghz_code{code}"] for code in range(4)]
        line, = axis.plot(range(4), frequencies, marker="o", ms=3, lw=0.8, label=corner)
        own = codes.get(corner)
        if own is not None:
            centre = frequencies[own]
            axis.errorbar([own], [centre], yerr=[[centre - values["f_lo_ghz"]], [values["f_hi_ghz"] - centre]],
                          color=line.get_color(), capsize=4, lw=1.4, marker="s", ms=6)
    axis.set_xticks(range(4))
    axis.set_xlabel("coarse code (bar: fine range at the corner's own code)")
    axis.set_ylabel("free-running frequency (GHz)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="upper left")
    save(pyplot, fig, out)


# ==============================================================================
# Command line
# ==============================================================================
def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet curves from a run folder")
    parser.add_argument("plot", choices=["wake", "detector", "vco"])
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--model", action="store_true", help="overlay model_wake.csv")
    parser.add_argument("--no-control", action="store_true",
                        help="leave out the control voltage, for a wake.dat without vc_p and vc_n")
    args = parser.parse_args(argv[1:])
    if args.plot != "wake" and (args.model or args.no_control):
        parser.error("--model and --no-control belong to the wake plot")
    try:
        if not os.path.isdir(args.folder):
            raise PlotError(f"no run folder {args.folder}")
        if args.plot == "wake":
            model = read_model_wake(os.path.join(args.folder, "model_wake.csv")) if args.model else None
            wake = read_wake(os.path.join(args.folder, "wake.dat"), control=not args.no_control)
            plot_wake(wake, args.out, model)
        elif args.plot == "detector":
            plot_detector(read_curve(os.path.join(args.folder, "pd_curve.csv")), args.out)
        else:
            codes = corner_names()
            plot_vco(read_vco_runs(args.folder, codes), codes, args.out)
    except PlotError as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
