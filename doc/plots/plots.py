#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet typical curves from their own runs
# ----------------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CONFIG = "doc/plots/plots.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SIZE = (6.4, 4.0)
DPI = 100

# The model_step bench holds 20 mA for 90 us and the load_step deck for 50 us.
# Both have settled well before 50 us, so the model's curve is drawn with the
# extra 40 us of its plateau cut out and its release on the deck's.
DECK_RELEASE_US = 60.0
MODEL_STEP_RELEASE_US = 100.0

# ============================================================================
# Plot decks
# ============================================================================
# Each plot deck is its bench deck with lines added before .endc. The dropout
# deck gets a load parameter and a sweep down to 1.1 V, because below about
# 3 mA the output stays within 12 mV down to 1.2 V. The bench's own figures
# are left as they are.

WRITE = ["set wr_singlescale", "set wr_vecnames"]

# The regulation deck gets a 20 mA plateau of 50 us after its last one, as
# long as the one at 10 mA, where every segment is open. Its own five
# windows end before it, so the bench's figures do not move.
PLATEAUS = [("50u", 340), ("200u", 480), ("1m", 540), ("5m", 590), ("10m", 640), ("20m", 690)]


def plateau_lines():
    lines = []
    for label, end in PLATEAUS:
        lines += [f"meas tran plateau_{label} avg v(vout) from={end - 20}u to={end}u",
                  f"let error_{label}_mv = 1000*(plateau_{label} - 1.2)",
                  f'echo "error_{label}_mv = $&error_{label}_mv"']
    return lines


EDITS = {
    "load_step": {"add": ["wrdata curve.dat v(vout) v(gate)"]},
    "stability": {"add": ["wrdata curve.dat loop_db loop_ph"]},
    "psrr": {"add": ["wrdata curve.dat rej"]},
    "startup": {"add": ["meas tran search_start when v(xldo.eq)=0.75 fall=1",
                        "let search_start_us = 1e6*search_start",
                        'echo "search_start_us = $&search_start_us"',
                        "wrdata curve.dat v(vin) v(vout) v(ready) code_vec"]},
    "trim": {"add": ["wrdata curve.dat offset_mv"]},
    "dropout": {"replace": {"Iload vout  0     20m": ".param iload = 20m\nIload vout  0     {iload}",
                            "dc vsrc 1.8 1.2 -20m": "dc vsrc 1.8 1.1 -20m"}},
    "regulation": {"replace": {"590.1u 9.95m)": "590.1u 9.95m 640u 9.95m 640.1u 19.95m)",
                               "tran 10n 640u 0 50n": "tran 10n 690u 0 50n"},
                   "add": plateau_lines()},
    "noise": {"add": ["setplot noise1", "wrdata curve.dat onoise_spectrum"]},
}


def write_deck(bench, decks):
    text = pathlib.Path("benches", bench + ".sp").read_text()
    edit = EDITS[bench]
    for old, new in edit.get("replace", {}).items():
        if text.count(old) != 1:
            sys.exit(f"plots: benches/{bench}.sp no longer holds '{old}' exactly once")
        text = text.replace(old, new)
    if edit.get("add"):
        if len(re.findall(r"(?m)^\.endc", text)) != 1:
            sys.exit(f"plots: benches/{bench}.sp has no single .endc")
        added = "\n".join(WRITE + edit["add"])
        text = re.sub(r"(?m)^\.endc", lambda _: added + "\n.endc", text)
    decks.mkdir(parents=True, exist_ok=True)
    (decks / (bench + ".sp")).write_text(text)


# ============================================================================
# Runs
# ============================================================================

class Run:
    """One signoff sim of a plot deck, with a folder for each corner and point."""

    def __init__(self, bench, corners, at=""):
        self.bench = bench
        self.corners = corners
        self.at = at
        self.commit = ""
        self.folders = {}

    def points(self):
        if not self.at:
            return [(corner, "") for corner in self.corners]
        name, values = self.at.split("=")
        return [(corner, f"{name}={value}") for corner in self.corners for value in values.split(",")]

    def folder(self, corner, point):
        suffix = "_" + point.replace("=", "_") if point else ""
        return self.out / "spec" / ("plot_" + self.bench) / (corner + suffix)

    def simulate(self, runs, jobs, commit):
        self.out = runs / self.bench
        command = ["signoff", "sim", CONFIG, "plot_" + self.bench, "--corner", ",".join(self.corners),
                   "-j", str(jobs), "--out", str(self.out), "-D", f"decks={runs / 'decks'}"]
        if self.at:
            command += ["--at", self.at]
        print("==", " ".join(command), flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        self.out.mkdir(parents=True, exist_ok=True)
        (self.out / "sim.log").write_text(done.stdout + done.stderr)
        (self.out / "commit").write_text(commit + "\n")
        print(done.stdout, end="", flush=True)
        if done.returncode != 0:
            sys.exit(f"plots: signoff sim of {self.bench} failed, see {self.out / 'sim.log'}")

    def load(self, runs):
        self.out = runs / self.bench
        if not (self.out / "commit").exists():
            sys.exit(f"plots: no run of {self.bench} in {runs}")
        self.commit = (self.out / "commit").read_text().strip()
        for corner, point in self.points():
            folder = self.folder(corner, point)
            log = folder / "run.log"
            if not log.exists():
                sys.exit(f"plots: {log} is missing")
            text = log.read_text()
            if re.search(r"(?m)^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted", text):
                sys.exit(f"plots: ngspice reported an error in {log}")
            self.folders[(corner, point)] = folder

    def figures(self, corner="tt", point=""):
        text = (self.folders[(corner, point)] / "run.log").read_text()
        return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)
                if re.fullmatch(r"[-+0-9.eE]+", value)}

    def curve(self, corner="tt", point=""):
        path = self.folders[(corner, point)] / "curve.dat"
        if not path.exists():
            sys.exit(f"plots: {path} is missing")
        return np.loadtxt(path, skiprows=1, ndmin=2)

    def label(self):
        text = f"{self.bench}, {', '.join(self.corners)}"
        return text + (f", {self.at}" if self.at else "")


RUNS = {
    "load_step": Run("load_step", ["tt"]),
    "stability": Run("stability", ["tt"], "iload=50u,20m"),
    "psrr": Run("psrr", ["tt"]),
    "startup": Run("startup", ["tt"], "vdd=1.5"),
    "trim": Run("trim", ["tt"]),
    "dropout": Run("dropout", ["tt", "ss_hot"], "iload=2m,5m,10m,15m,20m"),
    "regulation": Run("regulation", CORNERS, "vdd=1.5"),
    "noise": Run("noise", ["tt"]),
}

# ============================================================================
# Pictures
# ============================================================================


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, [row[0] for row in axes]


def finish(fig, axes, run, path):
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    fig.text(0.99, 0.01, f"{run.label()}, {run.commit}", ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_load_step(run, path, model=None, model_release_us=DECK_RELEASE_US):
    """VOUT and GATE through the 0.1 to 20 mA step and its release.

    model is a text file of two columns, time in seconds and VOUT in volts, on
    the bench's time base (step at 10 us, release at 60 us), such as the
    real-number model's load-step output. It is drawn over the transistors'
    VOUT when given (make plots MODEL_STEP=FILE, or --model-step FILE).
    model_release_us is the release time of that file where it differs.
    """
    data = run.curve()
    time_us, vout, gate = data[:, 0] * 1e6, data[:, 1], data[:, 2]
    fig, (top, bottom) = figure(2)
    top.plot(time_us, vout, color="C0", linewidth=0.9, label="transistors")
    if model is not None:
        reference = np.loadtxt(model, comments="#", delimiter="," if model.suffix == ".csv" else None, ndmin=2)
        reference = on_deck_time(reference, model_release_us)
        top.plot(reference[:, 0] * 1e6, reference[:, 1], color="C3", linewidth=0.9, linestyle="--", label="model")
        top.legend(fontsize=7, loc="upper right")
    top.set_ylabel("VOUT (V)")
    top.set_title(f"Load step 0.1 to 20 mA, 100 ns edges, tt "
                  f"(peak {run.figures()['peak_deviation_mv']:.1f} mV)", fontsize=9)
    bottom.plot(time_us, gate, color="C1", linewidth=0.9)
    bottom.set_ylabel("GATE (V)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(0, 260)
    finish(fig, [top, bottom], run, path)


def plot_loop(run, path):
    fig, (gain, phase) = figure(2)
    for (corner, point), color in zip(run.points(), ["C0", "C1"]):
        data = run.curve(corner, point)
        figures = run.figures(corner, point)
        load = point.split("=")[1].replace("u", " uA").replace("m", " mA")
        label = (f"{load}: {figures['phase_margin_deg']:.1f} deg at "
                 f"{figures['unity_gain_hz'] / 1e3:.3g} kHz")
        gain.semilogx(data[:, 0], data[:, 1], color=color, linewidth=0.9, label=label)
        phase.semilogx(data[:, 0], data[:, 2], color=color, linewidth=0.9)
    gain.axhline(0, color="0.3", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=7, loc="lower left")
    gain.set_title("Loop gain cut at EA_OUT, tt", fontsize=9)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    finish(fig, [gain, phase], run, path)


def plot_psrr(run, path):
    data = run.curve()
    figures = run.figures()
    fig, (axis,) = figure()
    axis.semilogx(data[:, 0], data[:, 1], color="C0", linewidth=0.9)
    axis.plot([1e5], [figures["psrr_100k_db"]], "o", color="C0", markersize=4)
    axis.annotate(f"{figures['psrr_100k_db']:.1f} dB at 100 kHz", (1e5, figures["psrr_100k_db"]),
                  textcoords="offset points", xytext=(8, 6), fontsize=7)
    axis.axhline(30, color="C3", linewidth=0.6, linestyle="--", label="30 dB at 100 kHz (stretch)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_title("Supply rejection at 20 mA, tt", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    finish(fig, [axis], run, path)


def plot_startup(run, path):
    point = run.points()[0]
    data = run.curve(*point)
    figures = run.figures(*point)
    time_us = data[:, 0] * 1e6
    fig, (levels, code) = figure(2)
    for column, name, color in [(1, "VIN", "C2"), (2, "VOUT", "C0"), (3, "READY", "C1")]:
        levels.plot(time_us, data[:, column], color=color, linewidth=0.9, label=name)
    levels.axvline(figures["settle_time_us"], color="0.3", linewidth=0.6, linestyle="--")
    levels.annotate(f"within 1 % at {figures['settle_time_us']:.1f} us", (figures["settle_time_us"], 0.3),
                    textcoords="offset points", xytext=(4, 0), fontsize=7)
    levels.set_ylabel("level (V)")
    levels.legend(fontsize=7, loc="lower right")
    levels.set_title("Start-up and calibration, tt, 1.5 V input, 1 mA", fontsize=9)
    # The six bits switch a few nanoseconds apart, so the code is read in the
    # middle of each clock cycle, away from the falling edges.
    middles = np.arange(0.5, time_us[-1], 1.0)
    reads = data[np.searchsorted(time_us, middles).clip(max=len(time_us) - 1), 4]
    code.step(middles, reads, where="mid", color="C4", linewidth=0.9)
    code.set_ylabel("trim code")
    code.set_ylim(-2, 66)
    code.set_yticks([0, 16, 32, 48, 64])
    code.set_xlabel("time (us)")
    code.set_xlim(0, 100)
    finish(fig, [levels, code], run, path)


def plot_trim(run, path):
    data = run.curve()
    figures = run.figures()
    fig, (axis,) = figure()
    axis.plot(data[:, 0], data[:, 1], ".-", color="C0", markersize=3, linewidth=0.8)
    axis.axhline(0, color="0.3", linewidth=0.6)
    axis.set_xlabel("trim code")
    axis.set_ylabel("input-referred offset (mV)")
    axis.set_xlim(0, 63)
    axis.set_title(f"Trim transfer, tt (step {figures['step_min_mv']:.3f} to "
                   f"{figures['step_max_mv']:.3f} mV, span {figures['span_mv']:.1f} mV)", fontsize=9)
    finish(fig, [axis], run, path)


def plot_dropout(run, path):
    fig, (axis,) = figure()
    for corner, color in zip(run.corners, ["C0", "C1"]):
        loads, dropouts = [], []
        for point in [p for c, p in run.points() if c == corner]:
            loads.append(float(point.split("=")[1].replace("m", "")))
            dropouts.append(run.figures(corner, point)["dropout_mv"])
        axis.plot(loads, dropouts, "o-", color=color, markersize=4, linewidth=0.9, label=corner)
    axis.plot([20], [250], "v", color="C3", markersize=6, label="limit at 20 mA")
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("dropout (mV)")
    axis.set_ylim(0, 275)
    axis.set_xlim(0, 21)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title("Dropout against load (output 12 mV below its 1.8 V value)", fontsize=9)
    finish(fig, [axis], run, path)


def plot_regulation(run, path):
    fig, (axis,) = figure()
    loads = [float(label.replace("u", "e-3").replace("m", "")) for label, _ in PLATEAUS]
    for (corner, point), color in zip(run.points(), ["C0", "C1", "C3", "C2"]):
        figures = run.figures(corner, point)
        errors = [figures[f"error_{label}_mv"] for label, _ in PLATEAUS]
        axis.semilogx(loads, errors, "o-", color=color, markersize=4, linewidth=0.9,
                      label=f"{corner}, code {figures['trim_code']:.0f}")
    axis.axhline(0, color="0.3", linewidth=0.6)
    axis.set_xticks(loads, [f"{load:g}" for load in loads])
    axis.minorticks_off()
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("VOUT - 1.2 V (mV)")
    axis.legend(fontsize=7, loc="best")
    axis.set_title("Output error over load, 1.5 V input, found code held (limit 15 mV)", fontsize=9)
    finish(fig, [axis], run, path)


def plot_noise(run, path):
    data = run.curve()
    figures = run.figures()
    fig, (axis,) = figure()
    axis.loglog(data[:, 0], data[:, 1] * 1e9, color="C0", linewidth=0.9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise density at 1 mA, tt, latch idle (estimate from .noise)", fontsize=9)
    axis.text(0.03, 0.05, f"{figures['noise_uv_rms']:.1f} uV rms, 10 Hz to 100 kHz", transform=axis.transAxes,
              fontsize=8)
    finish(fig, [axis], run, path)


PICTURES = [
    ("load_step", "curve_load_step.png", plot_load_step, "0.1 to 20 mA, 100 ns edges"),
    ("stability", "curve_loop_gain.png", plot_loop, "loop cut at EA_OUT"),
    ("psrr", "curve_psrr.png", plot_psrr, "20 mA"),
    ("startup", "curve_startup.png", plot_startup, "10 us ramp, 1 mA"),
    ("trim", "curve_trim.png", plot_trim, "servo on FB"),
    ("dropout", "curve_dropout.png", plot_dropout, "load as a parameter, input swept down to 1.1 V"),
    ("regulation", "curve_regulation.png", plot_regulation, "20 mA plateau added after the bench's five"),
    ("noise", "curve_noise.png", plot_noise, "1 mA, code 32, .noise 10 Hz to 100 kHz"),
]

# ============================================================================
# Records
# ============================================================================


def write_runs(doc, chosen, model):
    lines = ["# Donbia typical-curve runs", "",
             "This file is generated by doc/plots/plots.py (`make plots`) from the runs that it starts. Edit the "
             "benches or the generator and run the target again, never this file.", "",
             "Each picture was made from the run listed below, a `signoff sim doc/plots/plots.toml plot_BENCH` of "
             "the bench deck with lines added that write its vectors.", ""]
    rows = [("Picture", "Commit", "Bench", "Corner", "Points", "Conditions")]
    for bench, png, _, note in PICTURES:
        if bench not in chosen:
            continue
        run = RUNS[bench]
        if bench == "load_step" and model:
            generated = pathlib.Path(model).parts[-len(MODEL_STEP_CURVE.parts):] == MODEL_STEP_CURVE.parts
            note = "model curve from model_step, tt" if generated else f"model curve from {model}"
        points = f"`{run.at}`" if run.at else "-"
        rows.append((f"doc/{png}", run.commit, bench, ", ".join(run.corners), points, note or "-"))
    lines += table(rows)
    lines += ["", "The figures quoted in the datasheet from these runs are listed below.", ""]
    rows = [("Figure", "Value", "Run")]
    for bench, names in QUOTED:
        if bench not in chosen:
            continue
        run = RUNS[bench]
        for corner, point in run.points():
            figures = run.figures(corner, point)
            for name in names:
                if name in figures:
                    where = " ".join(filter(None, [corner, point]))
                    rows.append((name, f"{figures[name]:.4g}", f"{bench} {where}, {run.commit}"))
    lines += table(rows)
    (doc / "plots" / "runs.md").write_text("\n".join(lines) + "\n")


QUOTED = [
    ("load_step", ["peak_deviation_mv", "undershoot_mv", "overshoot_mv"]),
    ("stability", ["phase_margin_deg", "unity_gain_hz", "loop_gain_dc_db"]),
    ("psrr", ["psrr_1k_db", "psrr_100k_db"]),
    ("startup", ["search_start_us", "search_end_us", "cross_1188_us", "ready_us", "settle_time_us",
                 "vout_error_mv", "trim_code"]),
    ("trim", ["step_max_mv", "step_min_mv", "span_mv"]),
    ("dropout", ["dropout_mv"]),
    ("regulation", ["vout_error_mv", "error_20m_mv", "trim_code"]),
    ("noise", ["noise_uv_rms", "noise_1k_nv", "noise_10k_nv", "poly_noise_ratio"]),
]


def table(rows):
    widths = [max(len(str(row[i])) for row in rows) for i in range(len(rows[0]))]
    text = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |" for row in rows]
    text.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return text


def write_noise(doc):
    run = RUNS["noise"]
    figures = run.figures()
    if abs(figures["poly_noise_ratio"] - 1) > 0.1:
        sys.exit(f"plots: res_high_po noise is {figures['poly_noise_ratio']:.3f} of a plain resistor's")
    text = (f"# Output noise of Donbia at 1 mA, tt, latch idle, VOUT, 10 Hz to 100 kHz.\n"
            f"# An estimate from .noise (ngspice has no periodic noise analysis), noise bench, {run.commit}.\n"
            f"noise_uv_rms = {figures['noise_uv_rms']:.2f}\n")
    (doc / "plots" / "noise.txt").write_text(text)


# ============================================================================
# Model load step
# ============================================================================
# The model's curve comes from the model_step bench of the sign-off
# configuration, which runs the 0.1 to 20 mA step on the model at tt.

MODEL_STEP_CURVE = pathlib.Path("spec", "model_step", "tt", "model_step.txt")


def on_deck_time(reference, release_us):
    shift = (release_us - DECK_RELEASE_US) * 1e-6
    if shift <= 0:
        return reference
    time = reference[:, 0]
    kept = (time <= DECK_RELEASE_US * 1e-6) | (time > release_us * 1e-6)
    moved = reference[kept].copy()
    moved[moved[:, 0] > release_us * 1e-6, 0] -= shift
    return moved


def simulate_model_step(runs, commit):
    out = runs / "model_step"
    command = ["signoff", "sim", "signoff/donbia.toml", "model_step", "--corner", "tt", "-j", "1",
               "--out", str(out)]
    print("==", " ".join(command), flush=True)
    if out.exists():
        shutil.rmtree(out)
    done = subprocess.run(command, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    (out / "commit").write_text(commit + "\n")
    print(done.stdout, end="", flush=True)
    if done.returncode != 0:
        sys.exit(f"plots: signoff sim of model_step failed, see {out / 'sim.log'}")


def load_model_step(runs):
    curve = runs / "model_step" / MODEL_STEP_CURVE
    if not curve.exists():
        sys.exit(f"plots: {curve} is missing")
    return curve


# ============================================================================
# Main
# ============================================================================


def main():
    parser = argparse.ArgumentParser(description="Typical curves of the Donbia datasheet.")
    parser.add_argument("--runs", default="build/plots", type=pathlib.Path, help="folder for the runs")
    parser.add_argument("--doc", default="doc", type=pathlib.Path, help="folder for the pictures")
    parser.add_argument("--jobs", default=2, type=int, help="parallel ngspice runs")
    parser.add_argument("--only", nargs="+", choices=list(RUNS), default=list(RUNS), help="these curves alone")
    parser.add_argument("--replot", action="store_true", help="draw from the runs already in --runs")
    parser.add_argument("--model-step", type=pathlib.Path, help="model VOUT against time for the load step")
    args = parser.parse_args()

    runs, doc = args.runs.resolve(), args.doc.resolve()
    model = args.model_step.resolve() if args.model_step else None
    os.chdir(pathlib.Path(__file__).resolve().parents[2])
    (doc / "plots").mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                            text=True).stdout.strip() or "unknown"

    if not args.replot:
        for bench in args.only:
            write_deck(bench, runs / "decks")
        for bench in args.only:
            RUNS[bench].simulate(runs, args.jobs, commit)
        if "load_step" in args.only and model is None:
            simulate_model_step(runs, commit)
    if "load_step" in args.only and model is None:
        model = load_model_step(runs)

    for bench in args.only:
        RUNS[bench].load(runs)
    for bench, png, draw, _ in PICTURES:
        if bench not in args.only:
            continue
        if bench == "load_step":
            generated = model is not None and (args.model_step is None or pathlib.Path(model).parts[
                -len(MODEL_STEP_CURVE.parts):] == MODEL_STEP_CURVE.parts)
            draw(RUNS[bench], doc / png, model, MODEL_STEP_RELEASE_US if generated else DECK_RELEASE_US)
        else:
            draw(RUNS[bench], doc / png)
        print("wrote", doc / png)

    if "noise" in args.only:
        write_noise(doc)
    if set(args.only) == set(RUNS):
        write_runs(doc, args.only, args.model_step or model)
        print("wrote", doc / "plots" / "runs.md")


if __name__ == "__main__":
    main()
