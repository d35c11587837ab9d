#!/usr/bin/env python3
# ==============================================================================
# sweeps.py   Long model sweeps from each corner's extracted parameters
# ==============================================================================
"""Usage: sweeps.py RUNS_FOLDER

RUNS_FOLDER holds one `signoff sim ... model --corner C --out RUNS_FOLDER/C`
run for each corner. The sweeps run the Verilated model alone with that
corner's parameters and print their tables in reStructuredText.
"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import edges  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL_BINARY = os.path.join(ROOT, "build", "model", "fatrill_model")
INPUT_HZ = 1.2e9
START_ERRORS_MHZ = (-200, -150, -120, -90, -75, -60, -45, -30, -15, 0,
                    15, 30, 45, 60, 75, 90, 120, 150, 200)
BEATS_MHZ = tuple(range(0, 151, 1))
NAMED_BEATS_MHZ = (0, 1, 5, 10, 20, 50, 83, 96, 100, 117, 150)
STEPS_PS = (10, 20, 50, 100, 200)
RIPPLES_MV = (5, 10, 20)
RIPPLE_WINDOW_S = 80e-9


class SweepError(Exception):
    """A model run failed or gave no figure."""


def corner_folder(runs, corner):
    folder = os.path.join(runs, corner, "spec", "model", corner)
    for name in ("model_params.txt", "pd_curve.csv", "start_profile.csv"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise SweepError(f"no {name} in {folder}; run the model bench there first")
    return folder


def centre_hz(folder):
    """The corner's VCO centre, from its parameter file."""
    with open(os.path.join(folder, "model_params.txt")) as handle:
        for line in handle:
            name, _, value = line.strip().lstrip("+").partition("=")
            if name == "centre_hz":
                return float(value)
    raise SweepError(f"no centre_hz in {folder}")


def run(folder, scratch, stop_ns, step_at_ns, **extra):
    """One model run; returns the vectors that edges.py reads."""
    with open(os.path.join(folder, "model_params.txt")) as handle:
        arguments = [line.strip() for line in handle if line.strip()]
    vectors = os.path.join(scratch, "sweep.dat")
    command = [MODEL_BINARY, f"+pd_curve={os.path.join(folder, 'pd_curve.csv')}",
               f"+start_profile={os.path.join(folder, 'start_profile.csv')}",
               f"+wake={os.path.join(scratch, 'sweep.csv')}", f"+vectors={vectors}",
               f"+input_hz={INPUT_HZ:.9g}", f"+stop_ns={stop_ns}",
               f"+step_at_ns={step_at_ns}"] + arguments
    command += [f"+{name}={value}" for name, value in extra.items()]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SweepError("model run failed: " + result.stdout[-500:])
    return edges.load(vectors)


def averaged_errors(vectors):
    time = vectors["time"]
    reference = vectors["ref_p"] - vectors["ref_n"]
    output = vectors["vco_p"] - vectors["vco_n"]
    return edges.ring_average(*edges.phase_error(
        edges.crossings(time, reference), edges.crossings(time, output), 1 / INPUT_HZ))


def ready_time(vectors):
    time, ready, enable = vectors["time"], vectors["ready"], vectors["en"]
    rises = edges.crossings(time, ready, 0.9)
    start = edges.crossings(time, enable, 0.9)[0]
    return (rises[0] - start) * 1e9 if len(rises) else None


# ==============================================================================
# Sweeps
# ==============================================================================
def start_errors(folder, scratch):
    """The VCO's centre is set to the input frequency less the start error."""
    rows = []
    offset = INPUT_HZ - centre_hz(folder)
    for error in START_ERRORS_MHZ:
        vectors = run(folder, scratch, 400, 340, centre_offset_hz=offset - error * 1e6)
        figures = edges.wake_figures(vectors)
        ready = figures.get("ready_ns")
        early = ready is not None and ready < figures["lock_ns"]
        rows.append((error, figures["locked"], figures["lock_ns"], ready, early))
    return rows


def beats(folder, scratch):
    """The open-loop VCO runs at the input frequency plus the beat."""
    rows = []
    offset = INPUT_HZ - centre_hz(folder)
    for beat in BEATS_MHZ:
        vectors = run(folder, scratch, 1020, 1019, open_loop=1,
                      centre_offset_hz=offset + beat * 1e6, every_ns=0.05)
        rows.append((beat, ready_time(vectors)))
    return rows


def phase_steps(folder, scratch):
    rows = []
    for step in STEPS_PS:
        vectors = run(folder, scratch, 400, 300, step_ps=step)
        times, errors = averaged_errors(vectors)
        after = errors[times > 300e-9]
        final = after[len(after) // 2:].mean()
        jump = np.min(after - final)
        peak = np.max(after - final)
        rows.append((step, jump * 1e12, max(peak, 0.0) / (step * 1e-12) * 100))
    return rows


def ripples(folder, scratch):
    rows = []
    for ripple in RIPPLES_MV:
        vectors = run(folder, scratch, 400, 399, ripple_v=ripple * 1e-3)
        ready = ready_time(vectors)
        if ready is None:
            rows.append((ripple, None))
            continue
        time = vectors["time"]
        start = edges.crossings(time, vectors["en"], 0.9)[0] + ready * 1e-9
        reference = edges.crossings(time, vectors["ref_p"] - vectors["ref_n"])
        output = edges.crossings(time, vectors["vco_p"] - vectors["vco_n"])
        times, errors = edges.phase_error(reference, output, 1 / INPUT_HZ)
        _, held = edges.window(times, errors, start, start + RIPPLE_WINDOW_S)
        rows.append((ripple, float(np.ptp(held)) * 1e12))
    return rows


# ==============================================================================
# Tables
# ==============================================================================
def table(header, rows):
    cells = [header] + [[text for text in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)) for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def number(value, digits=1):
    return "none" if value is None else f"{value:.{digits}f}"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    runs = argv[1]
    results = {}
    try:
        for corner in CORNERS:
            folder = corner_folder(runs, corner)
            scratch = os.path.join(runs, "sweeps", corner)
            os.makedirs(scratch, exist_ok=True)
            results[corner] = {
                "start": start_errors(folder, scratch),
                "beats": beats(folder, scratch),
                "steps": phase_steps(folder, scratch),
                "ripples": ripples(folder, scratch),
            }
    except (SweepError, edges.MeasureError, OSError) as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        return 1

    failures = 0
    print("Start errors (lock_ns, ready_ns; early means ready before lock)\n")
    header = ["Start error (MHz)"] + [f"{c} lock" for c in CORNERS] + [f"{c} ready" for c in CORNERS]
    rows = []
    for index, error in enumerate(START_ERRORS_MHZ):
        row = [f"{error:+d}"]
        for corner in CORNERS:
            _, locked, lock, _, early = results[corner]["start"][index]
            row.append(number(lock) + ("" if locked else " (no lock)") + (" early" if early else ""))
            failures += (not locked) or early
        for corner in CORNERS:
            row.append(number(results[corner]["start"][index][3]))
        rows.append(row)
    print(table(header, rows) + "\n")

    print("Beats, open loop (first ready after enable, ns)\n")
    rows = []
    for index, beat in enumerate(BEATS_MHZ):
        if beat in NAMED_BEATS_MHZ:
            rows.append([f"{beat}"] + [number(results[c]["beats"][index][1])
                                       for c in CORNERS])
    print(table(["Beat (MHz)"] + list(CORNERS), rows) + "\n")
    for corner in CORNERS:
        raised = [beat for beat, ready in results[corner]["beats"] if ready is not None and beat]
        print(f"{corner}: ready rose at beats of {raised or 'none'} MHz")
        failures += bool(raised)
    print()

    print("Input phase steps (largest error after the step in ps, overshoot in %)\n")
    rows = []
    for index, step in enumerate(STEPS_PS):
        row = [f"{step}"]
        for corner in CORNERS:
            _, jump, overshoot = results[corner]["steps"][index]
            row.append(f"{jump:.1f} / {overshoot:.1f}")
        rows.append(row)
    print(table(["Step (ps)"] + list(CORNERS), rows) + "\n")

    print("Control disturbance, 25 MHz trapezoid (phase error peak-to-peak, ps)\n")
    rows = [[f"{ripple}"] + [number(results[c]["ripples"][index][1]) for c in CORNERS]
            for index, ripple in enumerate(RIPPLES_MV)]
    print(table(["Disturbance (mV)"] + list(CORNERS), rows))
    print(f"\ncases missed: {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
