#!/usr/bin/env python3
# ==============================================================================
# model.py   Model bench: block runs, Verilator model, transistor wake
# ==============================================================================
import fcntl
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import edges  # noqa: E402
import extract  # noqa: E402
from extract import ExtractError  # noqa: E402

WAKE_STOP = "180n"
RTL_IMAGE = "$ROOT/build/rtl/lockdet.vvp"
MODEL_BINARY = os.path.join(ROOT, "build", "model", "fatrill_model")
DECKS = os.path.join(ROOT, "benches", "model")
JOBS = 2

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    """A simulation or the model failed."""


# ==============================================================================
# Decks
# ==============================================================================
def substitute(text, pattern, replacement, what):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{what}: {count} matches of {pattern!r}, expected one")
    return result


def absolute_includes(body):
    def anchor(match):
        path = match.group(2)
        if not os.path.isabs(path):
            path = os.path.join(ROOT, path)
        return f"{match.group(1)}{path}"
    return re.sub(r"^(\.include\s+)(\S+)", anchor, body, flags=re.MULTILINE)


def deck_text(path, header, netlist):
    """A deck with the corner's header and cells ahead of its own lines."""
    with open(path) as handle:
        title, _, body = handle.read().partition("\n")
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            + absolute_includes(body))


def wake_deck(folder, header, netlist):
    """The wake bench's deck, shortened, with the control vectors written."""
    cosim = os.path.join(ROOT, "rtl", "lockdet_cosim.spice")
    with open(cosim) as handle:
        text = handle.read()
    if RTL_IMAGE not in text:
        raise BenchError(f"rtl/lockdet_cosim.spice no longer names {RTL_IMAGE}")

    # ngspice lowercases a model's string parameters, so an absolute path
    # with capitals in it never reaches Icarus and the run hangs. The image
    # is linked into the run folder under a lowercase name instead.
    link = os.path.join(folder, "lockdet.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.join(ROOT, "build", "rtl", "lockdet.vvp"), link)
    local = os.path.join(folder, "lockdet_cosim.spice")
    with open(local, "w") as handle:
        handle.write(text.replace(RTL_IMAGE, "./lockdet.vvp"))

    deck = os.path.join(ROOT, "benches", "wake.sp")
    text = deck_text(deck, header, netlist)
    text = substitute(text, r"^\.include\s+\S*rtl/lockdet_cosim\.spice\s*$",
                      f".include {local}", "wake deck")
    text = substitute(text, r"^\.param\s+tstop\s*=\s*\S+\s*$",
                      f".param tstop = {WAKE_STOP}", "wake deck")
    text = substitute(text, r"^(wrdata wake\.dat [^\n]*)$",
                      "let vc_p = v(xdut.vc_p)\nlet vc_n = v(xdut.vc_n)\n\\1 vc_p vc_n",
                      "wake deck")
    return text


def write_spice_init(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)


def run_decks(folder, decks):
    """Run (name, text) decks in folder, JOBS at a time; return their logs."""
    logs = {}
    pending = list(decks)
    running = []
    failures = []
    while pending or running:
        while pending and len(running) < JOBS:
            name, text = pending.pop(0)
            deck = os.path.join(folder, f"{name}.sp")
            with open(deck, "w") as handle:
                handle.write(text)
            log = open(os.path.join(folder, f"{name}.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((name, process, log))
        name, process, log = running.pop(0)
        code = process.wait()
        log.close()
        with open(os.path.join(folder, f"{name}.log")) as handle:
            logs[name] = handle.read()
        if code != 0:
            failures.append(f"{name}: ngspice exit {code}")
        elif re.search(r"^\s*error", logs[name], re.IGNORECASE | re.MULTILINE):
            failures.append(f"{name}: ngspice reported an error")
    if failures:
        raise BenchError("; ".join(failures))
    return logs


def finished(logs, name, marker):
    figures = extract.parse_figures(logs[name])
    if figures.get(marker) != 1:
        raise BenchError(f"{name}: the deck did not reach its end")
    return figures


# ==============================================================================
# Parameters
# ==============================================================================
def block_parameters(folder, logs):
    finished(logs, "blocks", "blocks_done")
    finished(logs, "start", "start_done")
    finished(logs, "holdoff", "holdoff_done")
    finished(logs, "amp_dc", "amp_dc_done")

    def path(name):
        return os.path.join(folder, name)

    ac = extract.load_table(path("ac.dat"), ["freq", "filter_ohm", "amp_gain", "control_gain"])
    freq = ac["freq"]
    params = extract.filter_elements(freq, ac["filter_ohm"])
    params["amp_gain"] = extract.value_at(freq, ac["amp_gain"], extract.GAIN_REFERENCE_HZ)
    params["amp_pole_hz"] = extract.pole_hz(freq, ac["amp_gain"])
    params["control_pole_hz"] = extract.pole_hz(freq, ac["control_gain"])

    dc = extract.load_table(path("dc.dat"), ["amp_in", "amp_out"])
    params["amp_limit_v"] = extract.amplifier_limit(dc["amp_in"], dc["amp_out"])

    runs = []
    for name in ("tune_up", "tune_down"):
        table = extract.load_table(path(f"{name}.dat"), ["time", "osc", "control"])
        runs.append((table["time"], table["osc"], table["control"]))
    params["centre_hz"], params["kvco_hz_per_v"] = extract.tuning(*runs)

    curve = extract.load_table(path("curve.dat"), ["time", "ref", "vco", "detector_a"])
    phases, outputs = extract.detector_curve(curve["time"], curve["ref"], curve["vco"],
                                             curve["detector_a"], params["r1_ohm"])
    zero, slope = extract.curve_slope(phases, outputs)
    with open(path("pd_curve.csv"), "w") as handle:
        handle.write("phase_deg,output_v\n")
        for phase, output in zip(phases, outputs):
            handle.write(f"{phase:.4f},{output:.6f}\n")

    start = extract.load_table(path("start.dat"), ["time", "src", "en", "nbias", "ref", "vco"])
    time = start["time"]
    enable = float(edges.crossings(time, start["en"], 0.5 * np.max(start["en"]))[0])
    source_mid = 0.5 * (np.min(start["src"]) + np.max(start["src"]))
    input_start = float(edges.crossings(time, start["src"], source_mid)[0])
    params["bias_start_ns"] = extract.settle_time(time, start["nbias"], enable) * 1e9
    params["reference_start_ns"] = extract.oscillation_start(time, start["ref"], enable) * 1e9
    params["ring_start_ns"] = extract.oscillation_start(time, start["vco"], enable) * 1e9
    tail = time[-1] - extract.FINAL_WINDOW_S
    delay, period = extract.edge_delay(time, start["src"], start["ref"], tail)
    params["shaper_delay_ns"] = delay * 1e9
    params["xor_delay_ns"] = period / 4 * 1e9
    grid, rise, fall, offset = extract.start_profile(
        time, start["src"], start["ref"], start["vco"], enable,
        params["reference_start_ns"] * 1e-9, params["ring_start_ns"] * 1e-9)
    with open(path("start_profile.csv"), "w") as handle:
        handle.write("time_ns,rise_ps,fall_ps,vco_offset_hz\n")
        for row in zip(grid * 1e9, rise * 1e12, fall * 1e12, offset):
            handle.write("{:.4f},{:.3f},{:.3f},{:.6g}\n".format(*row))

    hold = extract.load_table(path("holdoff.dat"), ["time", "lock_ind", "en", "bad_sample"])
    params["holdoff_ns"] = extract.holdoff(hold["time"], hold["lock_ind"], hold["en"],
                                           float(hold["bad_sample"][0])) * 1e9
    return params, {"kpd_v_per_rad": slope, "pd_zero_deg": zero,
                    "pd_peak_v": float(np.max(np.abs(outputs))),
                    "input_start_ns": input_start * 1e9,
                    "enable_ns": enable * 1e9}


# ==============================================================================
# Model
# ==============================================================================
def build_model():
    """make model, once at a time across the corners that share build/."""
    os.makedirs(os.path.dirname(MODEL_BINARY), exist_ok=True)
    with open(os.path.join(os.path.dirname(MODEL_BINARY), ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", "model"], cwd=ROOT,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError("make model failed:\n" + result.stdout[-2000:])


def model_arguments(params, extra):
    names = ("r1_ohm", "r2_ohm", "c1_f", "amp_gain", "amp_pole_hz", "amp_limit_v",
             "centre_hz", "kvco_hz_per_v", "control_pole_hz", "xor_delay_ns",
             "bias_start_ns", "reference_start_ns", "ring_start_ns",
             "holdoff_ns", "input_start_ns", "enable_ns")
    arguments = [f"+{name}={params[name]:.9g}" for name in names]
    arguments += [f"+{name}={value}" for name, value in extra.items()]
    return arguments


def write_parameters(folder, params):
    """The corner's parameters as plusargs, one a line, for later model runs."""
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        for argument in model_arguments(params, {}):
            handle.write(argument + "\n")


def run_model(folder, params, extra, stem="model_wake"):
    """Run the model; return the vectors that edges.py reads."""
    wake = os.path.join(folder, f"{stem}.csv")
    vectors = os.path.join(folder, f"{stem}.dat")
    command = [MODEL_BINARY, f"+pd_curve={os.path.join(folder, 'pd_curve.csv')}",
               f"+start_profile={os.path.join(folder, 'start_profile.csv')}",
               f"+wake={wake}", f"+vectors={vectors}"] + model_arguments(params, extra)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    if result.returncode != 0 or not os.path.isfile(vectors):
        raise BenchError("model run failed:\n" + result.stdout[-2000:])
    return edges.load(vectors)


# ==============================================================================
# Bench
# ==============================================================================
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    values = {name: os.environ.get(name, "") for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return values


def main():
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        write_spice_init(folder)
        build_model()

        decks = [("wake", wake_deck(folder, header, netlist))]
        for name in ("blocks", "start", "holdoff", "amp_dc"):
            decks.append((name, deck_text(os.path.join(DECKS, f"{name}.sp"), header, netlist)))
        logs = run_decks(folder, decks)

        params, figures = block_parameters(folder, logs)
        params["input_start_ns"] = figures.pop("input_start_ns")
        params["enable_ns"] = figures.pop("enable_ns")
        write_parameters(folder, params)
        transistor_vectors = edges.load(os.path.join(folder, "wake.dat"))
        transistor = edges.wake_figures(transistor_vectors)
        step_at = edges.step_at(transistor_vectors)
        stop = float(transistor_vectors["time"][-1])
        input_hz = 1 / edges.mean_period(edges.crossings(
            transistor_vectors["time"], transistor_vectors["src"],
            0.5 * (np.min(transistor_vectors["src"]) + np.max(transistor_vectors["src"]))))
        model = edges.wake_figures(run_model(folder, params, {
            "input_hz": f"{input_hz:.9g}", "stop_ns": f"{stop * 1e9:.6f}",
            "step_at_ns": f"{step_at * 1e9:.6f}"}))
    except (BenchError, ExtractError, edges.MeasureError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    results = {
        "lock_error_pct": abs(model["lock_ns"] / transistor["lock_ns"] - 1) * 100,
        "model_lock_ns": model["lock_ns"],
        "transistor_lock_ns": transistor["lock_ns"],
    }
    if "ready_ns" in model:
        results["model_ready_ns"] = model["ready_ns"]
    if "ready_ns" in transistor:
        results["transistor_ready_ns"] = transistor["ready_ns"]
    results["model_static_ps"] = model["static_ps"]
    results["transistor_static_ps"] = transistor["static_ps"]
    results["model_overshoot_pct"] = model["step_overshoot_pct"]
    results["transistor_overshoot_pct"] = transistor["step_overshoot_pct"]
    results.update({
        "r1_kohm": params["r1_ohm"] / 1e3,
        "r2_kohm": params["r2_ohm"] / 1e3,
        "c1_pf": params["c1_f"] * 1e12,
        "fz_mhz": params["fz_hz"] / 1e6,
        "kpd_v_per_rad": figures["kpd_v_per_rad"],
        "pd_zero_deg": figures["pd_zero_deg"],
        "pd_peak_v": figures["pd_peak_v"],
        "amp_gain": params["amp_gain"],
        "amp_pole_mhz": params["amp_pole_hz"] / 1e6,
        "amp_limit_v": params["amp_limit_v"],
        "centre_ghz": params["centre_hz"] / 1e9,
        "kvco_mhz_per_v": params["kvco_hz_per_v"] / 1e6,
        "ctl_pole_mhz": params["control_pole_hz"] / 1e6,
        "xor_delay_ps": params["xor_delay_ns"] * 1e3,
        "bias_start_ns": params["bias_start_ns"],
        "ref_start_ns": params["reference_start_ns"],
        "ring_start_ns": params["ring_start_ns"],
        "shaper_delay_ps": params["shaper_delay_ns"] * 1e3,
        "holdoff_ns": params["holdoff_ns"],
    })
    for name, value in results.items():
        if not math.isfinite(value):
            print(f"model.py: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if "ready_ns" not in transistor or "ready_ns" not in model:
        print("model.py: ready never rose in "
              + ("the transistor wake" if "ready_ns" not in transistor else "the model"),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
