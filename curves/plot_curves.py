"""KRIAS datasheet curves."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from krias import curves, model  # noqa: E402

NOTE = "extracted core, schematic bias, pass and control"
LOADS = (0.0, 1e-2)
TRIM_CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE_IN = (6.4, 4.2)
DPI = 100
MAX_PNG_BYTES = 100_000

# load step of curves/loadstep.sp, 1 us edges
STEP_S = 20e-6
RELEASE_S = 40e-6
END_S = 60e-6
LIGHT_A = 0.5e-3
HEAVY_A = 10e-3
LOAD_SETTLE_BAND_V = 1e-3

# start-up settles as benches/startup.sp judges it
STARTUP_SETTLE_SHARE = 0.01

NOISE_BAND_HZ = (100.0, 1e5)

_RUN_LINE = re.compile(r"^\* run at (?P<process>\S+), (?P<vdd>[-+.\deE]+) V, (?P<temp>[-+.\deE]+) C")
_LOAD_POINT = re.compile(r"^_iload_(?P<value>[-+.\deE]+)$")

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.2})


class Run:
    """One signoff sim run folder, checked for its corner and its netlists."""

    def __init__(self, folder, corner):
        self.folder = folder
        deck = folder / "run.sp"
        if not deck.is_file():
            raise curves.CurveError(f"{folder} holds no run.sp")
        match = _RUN_LINE.match(deck.read_text().partition("\n")[0])
        if not match:
            raise curves.CurveError(f"{deck} does not begin with its corner line")
        self.corner = f"{corner} ({float(match['vdd']):g} V, {float(match['temp']):g} C)"

        # the core from its layout, the other blocks from their schematics
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise curves.CurveError(f"{folder} holds no cells.spice")
        headers = [line.strip() for line in cells.read_text().splitlines() if line.startswith("* ")]
        if not any(line.startswith("* krias_core, extracted by") for line in headers):
            raise curves.CurveError(f"{cells} does not hold the extracted krias_core")
        for cell in ("krias_bias", "krias_pass", "krias_ctrl"):
            if f"* {cell}" not in headers:
                raise curves.CurveError(f"{cells} does not hold the schematic of {cell}")

        log = folder / "run.log"
        if not log.is_file():
            raise curves.CurveError(f"{folder} holds no run.log")
        if "check failed" in log.read_text():
            raise curves.CurveError(f"{log} reports a failed operating point check")

    def read(self, name, scale, vectors, min_points=10):
        data = curves.read_wrdata(self.folder / name, scale, vectors, min_points)
        print(f"read {self.folder / name} ({len(data[scale])} points)", flush=True)
        return data


def find_run(runs, bench, corner, iload=None):
    """The run folder of one bench at one corner and, where given, one load."""
    folder = runs / bench / "spec" / bench
    if not folder.is_dir():
        raise curves.CurveError(f"no runs of {bench} in {folder}")
    found = []
    for candidate in sorted(path for path in folder.iterdir() if path.is_dir()):
        if not candidate.name.startswith(corner):
            continue
        rest = candidate.name[len(corner):]
        if iload is None:
            if rest == "":
                found.append(candidate)
            continue
        match = _LOAD_POINT.match(rest)
        if match and float(match["value"]) == iload:
            found.append(candidate)
    where = f"{bench} at {corner}" + ("" if iload is None else f", iload {iload:g} A")
    if not found:
        raise curves.CurveError(f"no run of {where} in {folder}")
    if len(found) > 1:
        raise curves.CurveError(f"several runs of {where} in {folder}")
    return Run(found[0], corner)


def load_label(iload):
    return f"{1000 * iload:g} mA"


def runs_text(runs):
    folders = [run.folder for run in runs]
    if len(folders) == 1:
        return f"run {folders[0]}"
    return f"runs {folders[0].parent}/{{{', '.join(folder.name for folder in folders)}}}"


class Output:
    """Writes each figure and prints its quote line."""

    def __init__(self, doc, revision):
        self.doc = doc
        self.revision = revision

    def figure(self, rows=1, columns=1, **options):
        figure, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)
        return figure, axes

    def save(self, figure, name, runs):
        figure.text(0.01, 0.012, f"{runs_text(runs)}, revision {self.revision}, {NOTE}", fontsize=6, color="0.35")
        figure.tight_layout(rect=(0, 0.035, 1, 1))
        path = self.doc / f"curve_{name}.png"
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        size = path.stat().st_size
        if size > MAX_PNG_BYTES:
            raise curves.CurveError(f"{path} takes {size} bytes, more than {MAX_PNG_BYTES}")
        print(f"wrote {path} ({size / 1000:.0f} kB)", flush=True)

    def quote(self, name, text, runs):
        corners = {run.corner for run in runs}
        where = f", {corners.pop()}" if len(corners) == 1 else ""
        print(f"quote {name}: {text}{where}, revision {self.revision}, {NOTE}, {runs_text(runs)}", flush=True)


def plot_loadstep(runs, output):
    run = find_run(runs, "loadstep", "tt")
    data = run.read("loadstep.txt", "time", {"v(vout)": float, "@iload[current]": float}, min_points=500)
    time, vout, load = data["time"], data["v(vout)"], data["@iload[current]"]

    # check that the load follows the deck's step
    for start, stop, level in ((STEP_S - 3e-6, STEP_S - 0.1e-6, LIGHT_A), (RELEASE_S - 3e-6, RELEASE_S - 0.1e-6, HEAVY_A),
                               (END_S - 3e-6, END_S, LIGHT_A)):
        measured = curves.average(time, load, start, stop)
        if abs(measured / level - 1) > 0.01:
            raise curves.CurveError(f"{run.folder}: load is {1000 * measured:.3g} mA from {1e6 * start:g} "
                                    f"to {1e6 * stop:g} us, not {1000 * level:g} mA")
    if time[-1] < END_S * 0.999:
        raise curves.CurveError(f"{run.folder}: the run ends at {1e6 * time[-1]:g} us, before {1e6 * END_S:g} us")

    # levels, peaks and settling
    light = curves.average(time, vout, STEP_S - 3e-6, STEP_S - 0.1e-6)
    heavy = curves.average(time, vout, RELEASE_S - 3e-6, RELEASE_S - 0.1e-6)
    after = curves.average(time, vout, END_S - 3e-6, END_S)
    undershoot = light - curves.extreme(time, vout, STEP_S, RELEASE_S - 0.1e-6, np.min)
    overshoot = curves.extreme(time, vout, RELEASE_S, END_S, np.max) - heavy
    settle_step = curves.settling_time(time, vout, STEP_S, RELEASE_S - 0.1e-6, heavy, LOAD_SETTLE_BAND_V)
    settle_release = curves.settling_time(time, vout, RELEASE_S, END_S, after, LOAD_SETTLE_BAND_V)

    # step and release side by side, VOUT above the load
    figure, axes = output.figure(2, 2, sharey="row", gridspec_kw={"height_ratios": [2.2, 1]})
    windows = ((STEP_S, "0.5 to 10 mA", undershoot, "undershoot", settle_step),
               (RELEASE_S, "10 to 0.5 mA", overshoot, "overshoot", settle_release))
    for column, (edge, label, peak, peak_name, settle) in enumerate(windows):
        shown = (time >= edge - 1e-6) & (time <= edge + 7e-6)
        top, bottom = axes[0][column], axes[1][column]
        top.plot(1e6 * time[shown], vout[shown], color="C0")
        top.set_title(f"Load {label}, 1 us edge", fontsize=8)
        top.text(0.97, 0.05 if column == 0 else 0.9, f"{peak_name} {1000 * peak:.0f} mV\n"
                 f"within 1 mV after {1e6 * settle:.2f} us", transform=top.transAxes, ha="right",
                 va="bottom" if column == 0 else "top")
        bottom.plot(1e6 * time[shown], 1000 * load[shown], color="C1")
        bottom.set_ylim(0, 11)
        bottom.set_xlabel("Time (us)")
        for axis in (top, bottom):
            axis.grid(True, alpha=0.3)
            axis.set_xlim(1e6 * (edge - 1e-6), 1e6 * (edge + 7e-6))
    figure.suptitle(f"Load step at {run.corner}, code 1000b", fontsize=9)
    axes[0][0].set_ylabel("VOUT (V)")
    axes[1][0].set_ylabel("Load (mA)")
    output.save(figure, "loadstep", [run])
    output.quote("loadstep", f"undershoot {1000 * undershoot:.0f} mV and overshoot {1000 * overshoot:.0f} mV "
                 f"for 0.5 to 10 mA and back with 1 us edges, within 1 mV {1e6 * settle_step:.2f} us after the step "
                 f"and {1e6 * settle_release:.2f} us after the release", [run])


def model_parameters(runs):
    """Parameters that the model bench took from the block runs at tt."""
    path = runs / "model" / "spec" / "model" / "tt" / "parameters.json"
    try:
        parameters = model.load_parameters(path)
    except model.ModelError as error:
        raise curves.CurveError(str(error)) from None
    print(f"read {path}", flush=True)
    return parameters


def plot_psrr(runs, output):
    figure, axis = output.figure()
    found = [find_run(runs, "psrr", "tt", iload) for iload in LOADS]
    parameters = model_parameters(runs)
    used, figures = [], []
    for iload, run in zip(LOADS, found):
        data = run.read("psrr.txt", "frequency", {"v(vout)": complex})
        frequency, rejection = data["frequency"], curves.rejection_db(data["v(vout)"])
        at_10k = curves.value_at(frequency, rejection, 1e4)
        at_1m = curves.value_at(frequency, rejection, 1e6)
        line, = axis.semilogx(frequency, rejection, label=load_label(iload))
        axis.plot([1e4, 1e6], [at_10k, at_1m], "o", color=line.get_color(), markersize=4)

        # the model's prediction from the same corner's block runs, dashed
        predicted = model.psrr_db(frequency, parameters[f"{1000 * iload:g}mA"])
        axis.semilogx(frequency, predicted, "--", color=line.get_color(), linewidth=0.9,
                      label=f"{load_label(iload)}, model")
        used.append(run)
        figures.append(f"{at_10k:.1f} dB at 10 kHz and {at_1m:.1f} dB at 1 MHz ({load_label(iload)}), "
                       f"model {curves.value_at(frequency, predicted, 1e4):.1f} dB at 10 kHz")
    axis.set_xlim(100, 1e8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"Supply rejection, VIN to VOUT, {used[0].corner}, code 1000b")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(title="Load")
    output.save(figure, "psrr", used)
    output.quote("psrr", "PSRR " + ", ".join(figures), used)


def plot_loop(runs, output):
    figure, (magnitude, phase) = output.figure(2, 1, sharex=True)
    used, figures = [], []
    for iload in LOADS:
        run = find_run(runs, "loop", "tt", iload)
        data = run.read("loop.txt", "frequency", {"loopgain": complex})
        frequency, loopgain = data["frequency"], data["loopgain"]
        crossover, margin = curves.worst_margin(frequency, loopgain)
        label = f"{load_label(iload)}, PM {margin:.1f} deg at {crossover / 1e6:.3g} MHz"
        line, = magnitude.semilogx(frequency, 20 * np.log10(np.abs(loopgain)), label=label)
        phase.semilogx(frequency, curves.phase_deg(loopgain), color=line.get_color())

        # crossover on both panels
        magnitude.plot(crossover, 0, "o", color=line.get_color(), markersize=4)
        phase.plot(crossover, margin - 180, "o", color=line.get_color(), markersize=4)
        phase.vlines(crossover, -180, margin - 180, color=line.get_color(), linewidth=2)
        used.append(run)
        figures.append(f"{margin:.1f} deg at {crossover / 1e6:.3g} MHz ({load_label(iload)})")
    magnitude.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")
    magnitude.set_title(f"Loop gain at the INN break, {used[0].corner}, code 1000b")
    magnitude.set_ylim(-80, 130)
    magnitude.legend(title="Load")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_ylim(-360, 10)
    phase.set_yticks(range(-360, 1, 90))
    phase.set_xlim(frequency[0], frequency[-1])
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    output.save(figure, "loop", used)
    output.quote("loop", "phase margin " + " and ".join(figures) + " crossover", used)


def plot_trim(runs, output):
    figure, axis = output.figure()
    used, figures = [], []
    for corner in TRIM_CORNERS:
        run = find_run(runs, "trimsweep", corner)
        data = run.read("trim.txt", "code", {"vout_code": float}, min_points=16)
        codes, vout = data["code"], data["vout_code"]
        steps, span = curves.trim_steps(codes, vout)
        axis.plot(codes, vout, "o-", markersize=3, label=run.corner)
        used.append(run)
        figures.append(f"{vout[8]:.4f} V at 1000b, span {1000 * span:.1f} mV, steps {1000 * steps.min():.2f} "
                       f"to {1000 * steps.max():.2f} mV ({corner})")
    axis.axvline(8, color="0.4", linewidth=0.8, linestyle=":")
    axis.axhline(1.2, color="0.4", linewidth=0.8)
    axis.set_xticks(range(16))
    axis.set_xlim(-0.5, 15.5)
    axis.set_xlabel("Trim code (1000b = 8 is nominal)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Trim transfer, 1 mA load, three corners")
    axis.grid(True, alpha=0.3)
    axis.legend(title="Corner")
    output.save(figure, "trim", used)
    output.quote("trim", "VOUT " + ", ".join(figures), used)


def plot_startup(runs, output):
    figure, axis = output.figure()
    used, figures = [], []
    for iload in LOADS:
        run = find_run(runs, "startup", "tt", iload)
        data = run.read("startup.txt", "time", {"v(vin)": float, "v(vout)": float}, min_points=100)
        time, vin, vout = data["time"], data["v(vin)"], data["v(vout)"]
        final = vout[-1]
        settle = curves.settling_time(time, vout, 0.0, time[-1], final, STARTUP_SETTLE_SHARE * final)
        if not used:
            axis.plot(1e6 * time, vin, color="0.5", linestyle="--", label="VIN")
        axis.plot(1e6 * time, vout, label=f"VOUT, {load_label(iload)}, within 1% after {1e6 * settle:.1f} us")
        used.append(run)
        figures.append(f"{1e6 * settle:.1f} us to {final:.4f} V ({load_label(iload)})")
    axis.set_xlim(0, 1e6 * time[-1])
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.set_title(f"Start-up on a 10 us VIN ramp, {used[0].corner}, EN tied to VIN")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    output.save(figure, "startup", used)
    output.quote("startup", "VOUT within 1% of its final level, from the start of the ramp, after "
                 + ", ".join(figures), used)


def plot_noise(runs, output):
    low, high = NOISE_BAND_HZ
    figure, axis = output.figure()
    used, figures = [], []
    for iload in LOADS:
        run = find_run(runs, "noise", "tt", iload)
        data = run.read("noise.txt", "frequency", {"onoise_spectrum": float})
        frequency, density = data["frequency"], data["onoise_spectrum"]
        total = curves.integrated_noise(frequency, density, low, high)
        at_10k = curves.value_at(frequency, density, 1e4)
        axis.loglog(frequency, 1e9 * density, label=f"{load_label(iload)}, {1e6 * total:.1f} uV rms")
        used.append(run)
        figures.append(f"{1e6 * total:.1f} uV rms, {1e9 * at_10k:.0f} nV/sqrt(Hz) at 10 kHz ({load_label(iload)})")
    axis.axvspan(low, high, color="0.94", zorder=0)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/sqrt(Hz))")
    axis.set_title(f"Output noise density, {used[0].corner}, code 1000b")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(title="Load, 100 Hz to 100 kHz (shaded)")
    output.save(figure, "noise", used)
    output.quote("noise", "output noise from 100 Hz to 100 kHz " + ", ".join(figures), used)


CURVES = (plot_loadstep, plot_psrr, plot_loop, plot_trim, plot_startup, plot_noise)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="folder that holds one signoff sim --out folder a bench")
    parser.add_argument("doc", type=pathlib.Path, help="folder for the PNG files")
    parser.add_argument("--revision", required=True)
    arguments = parser.parse_args()
    if not arguments.revision.strip():
        parser.error("the revision is empty")

    output = Output(arguments.doc, arguments.revision)
    try:
        for plot in CURVES:
            plot(arguments.runs, output)
    except curves.CurveError as error:
        plt.close("all")
        raise SystemExit(f"plot_curves: {error}")


if __name__ == "__main__":
    main()
