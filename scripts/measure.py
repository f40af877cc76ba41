import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is NaN or infinite")
    return number


def read_wrdata(path, columns):
    """Read an ngspice wrdata file holding `columns` vectors against one scale.

    ngspice writes each vector as a scale and value pair, so a row has
    2 x columns numbers (t v1 t v2 ...). Every scale column must repeat the
    first. Returns the scale and a tuple of the value vectors.
    """
    if not isinstance(columns, int) or columns < 1:
        raise ValueError("columns must be a positive integer")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != 2 * columns:
                raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {2 * columns}")
            try:
                row = [float(token) for token in tokens]
            except ValueError as error:
                raise ValueError(f"{path}:{number}: non-numeric token") from error
            if not all(math.isfinite(value) for value in row):
                raise ValueError(f"{path}:{number}: NaN or infinite value")
            rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no data")

    data = np.array(rows)
    scale = data[:, 0]
    for index in range(1, columns):
        if not np.array_equal(data[:, 2 * index], scale):
            raise ValueError(f"{path}: scale of vector {index + 1} differs from the first")
    return scale, tuple(data[:, 2 * index + 1] for index in range(columns))


def settle_time(t, v, t_start, t_ref, band):
    """Settling time of v, measured from t_start.

    The final value is v interpolated at t_ref, and only the part of v
    between t_start and t_ref counts, with both ends interpolated. The result
    is the last instant at which v enters final +- band from outside,
    interpolated linearly on the band edge, less t_start. It is 0 when v stays
    in the band over the whole window.

    Raises ValueError when t and v differ in length or hold NaN, t is not
    strictly increasing, t_start or t_ref lies outside the data or
    t_start >= t_ref, band is not positive, fewer than 3 samples lie in the
    window, or the last sample at or before t_ref is outside the band
    (v does not reach the band within the data).
    """
    t = _finite_array(t, "t")
    v = _finite_array(v, "v")
    t_start = _finite_number(t_start, "t_start")
    t_ref = _finite_number(t_ref, "t_ref")
    band = _finite_number(band, "band")
    if t.size != v.size:
        raise ValueError("t and v differ in length")
    if t.size < 3:
        raise ValueError("fewer than 3 samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    if band <= 0:
        raise ValueError("band must be positive")
    if not t[0] <= t_start < t_ref <= t[-1]:
        raise ValueError("need t[0] <= t_start < t_ref <= t[-1]")

    inside = (t >= t_start) & (t <= t_ref)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than 3 samples between t_start and t_ref")

    final = np.interp(t_ref, t, v)
    window_t = np.concatenate(([t_start], t[inside], [t_ref]))
    window_v = np.concatenate(([np.interp(t_start, t, v)], v[inside], [final]))
    deviation = window_v - final
    outside = np.abs(deviation) > band

    if outside[-2]:
        raise ValueError("v does not reach the band before t_ref")
    if not np.any(outside):
        return 0.0

    last = np.flatnonzero(outside)[-1]
    edge = math.copysign(band, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    crossing = window_t[last] + fraction * (window_t[last + 1] - window_t[last])
    return float(crossing - t_start)


def ripple_error(d0, d90, d180, d270):
    """Ripple error from the held-output changes at ripple phases 0, 90, 180 and 270 degrees.

    The changes follow K cos(phi - phi0) + mean, so the worst of the four can
    read K/sqrt(2). The error is the fitted amplitude K plus the magnitude of
    the mean.
    """
    d0, d90, d180, d270 = (_finite_number(value, name) for value, name in
                           ((d0, "d0"), (d90, "d90"), (d180, "d180"), (d270, "d270")))
    amplitude = math.hypot((d0 - d180) / 2, (d90 - d270) / 2)
    mean = (d0 + d90 + d180 + d270) / 4
    return amplitude + abs(mean)


def rejection_db(ripple_amplitude, error):
    """Rejection in dB of a ripple amplitude that leaves the given error."""
    ripple_amplitude = _finite_number(ripple_amplitude, "ripple_amplitude")
    error = _finite_number(error, "error")
    if ripple_amplitude <= 0 or error <= 0:
        raise ValueError("ripple amplitude and error must be positive")
    return 20 * math.log10(ripple_amplitude / error)


def inl_pct(x, y, span):
    """Worst deviation of y from its least-squares line, referred to x, in percent of span.

    The deviation is divided by the magnitude of the fitted slope, so the
    result is positive for either sign of gain.
    """
    x = _finite_array(x, "x")
    y = _finite_array(y, "y")
    span = _finite_number(span, "span")
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    if x.size < 3:
        raise ValueError("fewer than 3 points")
    if span <= 0:
        raise ValueError("span must be positive")
    if np.ptp(x) == 0:
        raise ValueError("x holds a single value")

    slope, intercept = np.polyfit(x, y, 1)
    # A flat y fits to a slope of rounding size rather than exactly 0.
    if abs(slope) * np.ptp(x) <= 1e-12 * max(np.max(np.abs(y)), np.finfo(float).tiny):
        raise ValueError("fitted slope is zero")
    deviation = y - (intercept + slope * x)
    return float(100 * np.max(np.abs(deviation)) / abs(slope) / span)


def read_table(path, columns):
    """Read a whitespace table of `columns` numbers a row, skipping blank and '#' lines.

    Returns a list of rows of floats. Raises ValueError on a missing file, a
    row of another length, or a token that is not a finite number.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}: {len(fields)} fields in {line!r}, not {columns}")
        rows.append([_finite_number(field, f"{path}: {field!r}") for field in fields])
    return rows


def netlist_lines(text, titled=False):
    """Lines of a SPICE netlist with '+' continuations joined and comments dropped.

    Returns (first line number, text) pairs. A deck's first line is its title, whatever it
    holds, so `titled` leaves it out.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if titled and number == 1:
            continue
        stripped = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def run_post(main, name):
    """Run a bench's post script on the folder given as argument, or on $SIGNOFF_DIR.

    A missing folder or file and any garbled input end the run with exit code 1.
    """
    try:
        main(Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
    except (KeyError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


class BenchError(Exception):
    """A command bench that can't produce its figures."""


def environment(name):
    """A variable that signoff sets for a command bench; a missing or empty one is an error."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_ngspice(name, deck, folder):
    """Write deck to NAME.sp in folder and run it in batch; returns what it printed.

    stdout goes to NAME.log and stderr to NAME.err, because ngspice's notes on stderr would
    split a printed line if both streams shared one file.
    """
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as handle, (folder / f"{name}.err").open("w") as notes:
        result = tool(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=notes)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path.name}, see {log} and {name}.err")
    return log.read_text(errors="replace")


def compile_icarus(sources, binary, log, top=None):
    """Compile SystemVerilog sources into binary with iverilog, its messages into log."""
    command = ["iverilog", "-g2012", "-o", str(binary)] + (["-s", top] if top else [])
    with log.open("w") as handle:
        result = tool(command + [str(source) for source in sources], stdout=handle,
                      stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{Path(binary).stem} does not compile, see {log}")
    return binary


def run_icarus(binary, arguments, log):
    """Run a compiled bench with vvp; returns its output, which log keeps too. A non-zero exit or
    a $fatal is an error."""
    with log.open("w") as handle:
        result = tool(["vvp", "-n", str(binary)] + list(arguments), stdout=handle,
                      stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{Path(binary).stem} exited with {result.returncode}, see {log}")
    if "FATAL" in output:
        raise BenchError(f"{Path(binary).stem} stopped on $fatal, see {log}")
    return output


def tool(command, **options):
    try:
        return subprocess.run(command, **options)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on the PATH")


def run_bench(main, name):
    """Run a command bench; a failed simulation or a garbled result ends it with exit code 1."""
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, ValueError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")


def spice_number(text):
    """Value of a SPICE number such as 0.45u, 450n, 2e-6 or 10um; ValueError on anything else."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    mantissa, scale = match.groups()
    return float(mantissa) * SCALES.get(scale, 1.0)
