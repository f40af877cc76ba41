#!/usr/bin/env python3
import argparse
import io
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import read_wrdata

GAIN = 4.0  # nominal CDS gain, refers output levels to the column line
CODES = 32
OFFSET_LIMIT_MV = 1.5
PROBE_HZ = 1e5
# The stab bench breaks the loop at the core's inn pin, and the drawn core's own capacitance from
# inn to its gain nodes closes inner loops that the break leaves closed. Their Miller load reads
# the amplify-phase loop gain low at low frequency (4 to 20 dB at 1 kHz over the layouts drawn so
# far), so that curve starts where its phase was within 3 deg of the loop's in each of them.
AMPLIFY_FROM_HZ = 3e5
SIZE = (6.4, 4.0)
DPI = 100
CORNER_COLOURS = {
    "tt": "tab:blue",
    "ss_hot": "tab:red",
    "ss_cold": "tab:purple",
    "ff_cold": "tab:green",
    "ss_hot_bcs": "tab:orange",
}

BENCH_LINE = re.compile(r"^\* The cells of bench (\w+)\s*$")
CELL_LINE = re.compile(r"^\* (\w+)(, extracted by Magic)?\s*$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
PARAM_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


def finite(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise ValueError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error


# RUN FOLDERS

def run_netlist(folder):
    """Bench name and netlist description of a run folder, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    lines = read_text(path).splitlines()
    bench = BENCH_LINE.match(lines[0]) if lines else None
    if not bench:
        raise ValueError(f"{path}: no '* The cells of bench' line")

    extracted, schematic = [], []
    for line, following in zip(lines, lines[1:]):
        cell = CELL_LINE.match(line)
        if cell and following.split()[:2] == [".subckt", cell.group(1)]:
            (extracted if cell.group(2) else schematic).append(cell.group(1))
    if not extracted and not schematic:
        raise ValueError(f"{path}: no cells listed")

    if not extracted:
        source = "schematic of every block"
    elif schematic:
        source = f"extracted {', '.join(extracted)}, other blocks schematic"
    else:
        source = f"extracted {', '.join(extracted)}"
    return bench.group(1), source


def common(values, what):
    values = set(values)
    if len(values) != 1:
        raise ValueError(f"the inputs differ in {what}: {sorted(values)}")
    return values.pop()


def unique_corners(corners):
    repeated = sorted({corner for corner in corners if corners.count(corner) > 1})
    if repeated:
        raise ValueError(f"corner given twice: {', '.join(repeated)}")


# LOOP GAIN

def read_loop_gain(folder):
    """Frequency and (magnitude dB, phase deg) of the reset and amplify loops of a stab run."""
    path = Path(folder) / "loop_gain.dat"
    frequency, (mag_reset, phase_reset, mag_amp, phase_amp) = read_wrdata(path, 4)
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not positive and increasing")
    return frequency, {"reset": (mag_reset, phase_reset), "amplify": (mag_amp, phase_amp)}


def drawn(name, frequency):
    """The points of a loop that the plot shows."""
    if name == "amplify":
        return frequency >= AMPLIFY_FROM_HZ
    return np.ones(frequency.size, dtype=bool)


def crossover(frequency, magnitude, phase):
    """First 0 dB crossing of a loop gain, interpolated in log frequency, and its phase margin."""
    if magnitude[0] <= 0:
        raise ValueError("loop gain is below 0 dB at the lowest frequency")
    below = np.flatnonzero(magnitude <= 0)
    if below.size == 0:
        raise ValueError("loop gain never falls to 0 dB")
    index = below[0]
    fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    log_f = np.log10(frequency[index - 1:index + 1])
    f_cross = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_cross = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(f_cross), float(180 + phase_cross)


# NOISE

def read_noise(folder):
    """Noise densities of a noise run in V/sqrt(Hz).

    The island (inn) in the reset configuration runs from 1 Hz, the island in the amplify
    configuration and out in the hold configuration from the bench's 50 kHz.
    """
    folder = Path(folder)
    frequency, (reset, amplify, hold) = read_wrdata(folder / "noise_density.dat", 3)
    low_frequency, (reset_low,) = read_wrdata(folder / "noise_density_low.dat", 1)
    if low_frequency[-1] >= frequency[0]:
        raise ValueError(f"{folder}: the low band overlaps the main band")

    curves = {
        "island, reset": (np.concatenate((low_frequency, frequency)),
                          np.concatenate((reset_low, reset))),
        "island, amplify": (frequency, amplify),
        "out, hold": (frequency, hold),
    }
    for name, (scale, density) in curves.items():
        if np.any(scale <= 0) or np.any(np.diff(scale) <= 0):
            raise ValueError(f"{folder}: frequency of {name} is not positive and increasing")
        if np.any(density <= 0):
            raise ValueError(f"{folder}: density of {name} is not positive")
    return curves


def density_at(frequency, density, probe):
    """Density at one frequency, interpolated on log scales."""
    if not frequency[0] <= probe <= frequency[-1]:
        raise ValueError(f"{probe:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(10 ** np.interp(np.log10(probe), np.log10(frequency), np.log10(density)))


# OFFSET

def read_offset_sample(folder):
    """Corner, sample number, raw_mv, trimmed_mv and trim code printed by one offset sample."""
    folder = Path(folder)
    name = SAMPLE_FOLDER.match(folder.name)
    if not name:
        raise ValueError(f"{folder}: not a sample folder (CORNER_sample_N)")
    path = folder / "command.log"
    printed = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            printed[match.group(1)] = match.group(2)
    missing = [key for key in ("raw_mv", "trimmed_mv", "trim_code") if key not in printed]
    if missing:
        raise ValueError(f"{path}: {', '.join(missing)} not printed")

    code = finite(printed["trim_code"], f"{path}: trim_code")
    if code != int(code) or not 0 <= code < CODES:
        raise ValueError(f"{path}: trim_code {printed['trim_code']} is not a code")
    return (name.group(1), int(name.group(2)), finite(printed["raw_mv"], f"{path}: raw_mv"),
            finite(printed["trimmed_mv"], f"{path}: trimmed_mv"), int(code))


def read_offsets(folders):
    """Samples 1 to N of one corner, in order, as (number, raw_mv, trimmed_mv, code) rows."""
    samples = [read_offset_sample(folder) for folder in folders]
    if not samples:
        raise ValueError("no sample folders given")
    corner = common([sample[0] for sample in samples], "corner")
    numbers = sorted(sample[1] for sample in samples)
    if numbers != list(range(1, len(numbers) + 1)):
        raise ValueError(f"samples {numbers} are not 1 to {len(numbers)}, each once")
    rows = sorted(sample[1:] for sample in samples)
    return corner, rows


# MODEL PARAMETERS

def read_model_params(path):
    """Dark output minus vref at codes 0 to 31 (V), from a model.params file."""
    values = {}
    for number, raw in enumerate(read_text(path).splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith(("#", "*")):
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'key = value' line: {raw!r}")
        key, value = match.groups()
        if key in values:
            raise ValueError(f"{path}:{number}: {key} given twice")
        values[key] = value

    keys = [f"vos_{code}" for code in range(CODES)] + ["step_rst", "step_in"]
    missing = [key for key in keys if key not in values]
    if missing:
        raise ValueError(f"{path}: {', '.join(missing)} missing")
    vos = np.array([finite(values[f"vos_{code}"], f"{path}: vos_{code}") for code in range(CODES)])
    step_rst = finite(values["step_rst"], f"{path}: step_rst")
    step_in = finite(values["step_in"], f"{path}: step_in")
    return vos + step_rst + step_in


# DRAWING

# matplotlib and Pillow are imported only to draw, so that the readers and their tests load
# where numpy alone is installed.
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def save(plt, figure, image):
    from PIL import Image

    # A 64-colour palette keeps a figure of many antialiased lines under 60 kB. The image is
    # written beside the target and renamed, so a failed save leaves no half-written file.
    image = Path(image)
    rendered = io.BytesIO()
    try:
        figure.savefig(rendered, format="png", dpi=DPI)
    finally:
        plt.close(figure)
    rendered.seek(0)
    palette = Image.open(rendered).convert("RGB").quantize(
        colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    temporary = image.with_name(f".{image.name}.{os.getpid()}")
    try:
        palette.save(temporary, format="PNG", optimize=True)
        os.replace(temporary, image)
    finally:
        if temporary.exists():
            temporary.unlink()


def colour(corner):
    return CORNER_COLOURS.get(corner, "black")


def plot_loop_gain(image, folders):
    runs = []
    for folder in folders:
        folder = Path(folder)
        frequency, loops = read_loop_gain(folder)
        bench, source = run_netlist(folder)
        margins = {name: crossover(frequency, *curve) for name, curve in loops.items()}
        if margins["amplify"][0] < AMPLIFY_FROM_HZ:
            raise ValueError(f"{folder}: the amplify loop crosses 0 dB at "
                             f"{margins['amplify'][0]:.4g} Hz, below the {AMPLIFY_FROM_HZ:.4g} Hz "
                             "where its curve starts")
        runs.append((folder.name, bench, source, frequency, loops, margins))
    if not runs:
        raise ValueError("no run folders given")
    unique_corners([run[0] for run in runs])
    bench = common([run[1] for run in runs], "bench")
    source = common([run[2] for run in runs], "netlist")

    plt = pyplot()
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    styles = {"reset": "-", "amplify": "--"}
    for corner, _, _, frequency, loops, margins in runs:
        for name, (magnitude, phase) in loops.items():
            f_cross, margin = margins[name]
            shown = drawn(name, frequency)
            magnitude_axis.semilogx(frequency[shown], magnitude[shown], styles[name],
                                    color=colour(corner), linewidth=0.9)
            phase_axis.semilogx(frequency[shown], phase[shown], styles[name], color=colour(corner),
                                linewidth=0.9)
            magnitude_axis.plot(f_cross, 0, "o", color=colour(corner), markersize=3)
            phase_axis.plot(f_cross, margin - 180, "o", color=colour(corner), markersize=3)
        label = f"{corner}: {margins['reset'][1]:.1f} / {margins['amplify'][1]:.1f} deg"
        magnitude_axis.plot([], [], color=colour(corner), label=label)
    for name, style in styles.items():
        phase_axis.plot([], [], style, color="grey", label=f"{name} phase")

    magnitude_axis.axhline(0, color="black", linewidth=0.6)
    magnitude_axis.set_ylim(-40, 100)
    magnitude_axis.set_ylabel("|T| (dB)")
    magnitude_axis.legend(loc="lower left", frameon=False, title="phase margin, reset / amplify",
                          title_fontsize=7)
    phase_axis.axhline(-180, color="black", linewidth=0.6)
    phase_axis.set_ylim(-270, 20)
    phase_axis.set_yticks([-270, -180, -90, 0])
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(1, 1e9)
    phase_axis.legend(loc="lower left", frameon=False)
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="major", linewidth=0.4)
    magnitude_axis.set_title(f"loop gain T, {bench} bench at {len(runs)} corners ({source})\n"
                             f"dots at the 0 dB crossover, amplify phase from {AMPLIFY_FROM_HZ / 1e3:.0f} kHz, "
                             "where its break holds", fontsize=8)
    figure.tight_layout()
    save(plt, figure, image)

    for corner, _, _, _, _, margins in runs:
        for name, (f_cross, margin) in margins.items():
            print(f"{corner} {name}: crossover {f_cross / 1e6:.3f} MHz, "
                  f"phase margin {margin:.1f} deg")


def plot_noise(image, folders):
    runs = []
    for folder in folders:
        folder = Path(folder)
        curves = read_noise(folder)
        bench, source = run_netlist(folder)
        runs.append((folder.name, bench, source, curves))
    if not runs:
        raise ValueError("no run folders given")
    unique_corners([run[0] for run in runs])
    bench = common([run[1] for run in runs], "bench")
    source = common([run[2] for run in runs], "netlist")
    probes = [(corner, name, density_at(*curve, PROBE_HZ))
              for corner, _, _, curves in runs for name, curve in curves.items()]

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    colours = {"island, reset": "tab:blue", "island, amplify": "tab:green", "out, hold": "tab:red"}
    styles = ["-", "--", ":", "-."]
    for index, (corner, _, _, curves) in enumerate(runs):
        for name, (frequency, density) in curves.items():
            axis.loglog(frequency, 1e9 * density, styles[index % len(styles)], color=colours[name],
                        linewidth=0.9, label=f"{name}, {corner}")
    axis.axvline(PROBE_HZ, color="grey", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("density (nV/sqrt(Hz))")
    axis.grid(True, which="major", linewidth=0.4)
    axis.legend(loc="upper right", frameon=False, ncol=2)
    corners = " and ".join(run[0] for run in runs)
    axis.set_title(f"noise density at the island (inn, reset and amplify) and at out (hold), "
                   f"{bench} bench at {corners}\n({source}), grey line at 100 kHz", fontsize=8)
    figure.tight_layout()
    save(plt, figure, image)

    for corner, name, value in probes:
        print(f"{corner} {name}: {1e9 * value:.1f} nV/sqrt(Hz) at 100 kHz")


def plot_offset(image, folders):
    corner, rows = read_offsets(folders)
    bench, source = common([run_netlist(folder) for folder in folders], "bench or netlist")
    numbers = np.array([row[0] for row in rows])
    raw = np.array([row[1] for row in rows])
    trimmed = np.array([row[2] for row in rows])

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    width = 0.38
    axis.bar(numbers - width / 2, raw, width, color="tab:grey", label="before trim (raw_mv)")
    axis.bar(numbers + width / 2, trimmed, width, color="tab:blue",
             label="after trim, magnitude (trimmed_mv)")
    for limit in (OFFSET_LIMIT_MV, -OFFSET_LIMIT_MV):
        axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axis.plot([], [], "--", color="tab:red", linewidth=0.8, label="limit after trim, 1.5 mV")
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xticks(numbers)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("dark offset at the column (mV)")
    axis.set_ylim(-2.5, 2.5)
    axis.grid(True, axis="y", linewidth=0.4)
    axis.legend(loc="lower left", frameon=False, ncol=3)
    axis.set_title(f"dark offset before and after trim, {bench} bench at {corner}, "
                   f"{len(rows)} mismatch samples\n({source})", fontsize=8)
    figure.tight_layout()
    save(plt, figure, image)

    print(f"{corner}: raw sigma {np.std(raw, ddof=1):.3f} mV, raw from {raw.min():.3f} to "
          f"{raw.max():.3f} mV, worst after trim {trimmed.max():.3f} mV (sample "
          f"{numbers[np.argmax(trimmed)]}), codes {min(row[3] for row in rows)} to "
          f"{max(row[3] for row in rows)}")


def plot_trim_transfer(image, files):
    runs = [(Path(path).parent.name, read_model_params(path)) for path in files]
    if not runs:
        raise ValueError("no model.params files given")
    unique_corners([run[0] for run in runs])

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE)
    codes = np.arange(CODES)
    for corner, dark in runs:
        axis.plot(codes, 1e3 * dark, ".-", color=colour(corner), linewidth=0.9, markersize=4,
                  label=corner)
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlim(-0.5, CODES - 0.5)
    axis.set_xticks(range(0, CODES, 4))
    axis.set_xlabel("trim code")
    axis.set_ylabel("dark output - vref (mV)")
    column = axis.secondary_yaxis("right", functions=(lambda v: v / GAIN, lambda v: v * GAIN))
    column.set_ylabel("referred to the column (mV)")
    axis.grid(True, linewidth=0.4)
    axis.legend(loc="upper left", frameon=False)
    corners = ", ".join(run[0] for run in runs)
    axis.set_title(f"dark level against trim code, model bench at {corners}\n"
                   "(real-number model, vos_k + step_rst + step_in of model.params)", fontsize=8)
    figure.tight_layout()
    save(plt, figure, image)

    for corner, dark in runs:
        print(f"{corner}: {1e3 * dark[0]:.2f} mV at code 0, {1e3 * dark[16]:.2f} mV at code 16, "
              f"{1e3 * dark[-1]:.2f} mV at code 31, {1e3 * (dark[-1] - dark[0]) / (CODES - 1):.3f} "
              "mV per code")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet figures from bench outputs")
    commands = parser.add_subparsers(dest="figure", required=True)
    for name, function, inputs in (
            ("loop-gain", plot_loop_gain, "stab run folders (spec/stab/CORNER)"),
            ("noise", plot_noise, "noise run folders (spec/noise/CORNER)"),
            ("offset", plot_offset, "offset sample folders (spec/offset/CORNER_sample_N)"),
            ("trim-transfer", plot_trim_transfer, "model.params files (spec/model/CORNER/)")):
        command = commands.add_parser(name)
        command.add_argument("image", type=Path)
        command.add_argument("inputs", nargs="+", type=Path, help=inputs)
        command.set_defaults(function=function)
    options = parser.parse_args(arguments)
    try:
        options.function(options.image, options.inputs)
    except (ImportError, OSError, ValueError) as error:
        print(f"plot_datasheet {options.figure}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
