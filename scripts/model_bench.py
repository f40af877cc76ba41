#!/usr/bin/env python3
import math
import re
from pathlib import Path

import numpy as np

from measure import (BenchError, compile_icarus, environment, read_wrdata, run_bench, run_icarus,
                     run_ngspice)

ROOT = Path.cwd()
GAIN = 4.0  # nominal CDS gain, refers output levels to the column line
CODES = 32
FIT_CODE = 16
ROW_US = 8.0
T_PHR_US, T_RST_US, T_PHS_US, T_HOLD_US = 2.0, 2.2, 5.0, 7.5
BEFORE_US = 0.02  # reads just ahead of an edge
MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")

# Block runs drive the column through 5 kOhm from a source, as the pixel's follower does. Row 1
# holds the column at the dark level, row 2 steps it by a full swing at the pixel reset, row 3
# holds it lower, for the level dependence of the S_in pedestal.
COLUMN_HIGH = 1.3
COLUMN_FULL = 0.8
COLUMN_LOW = 0.9
COLUMN_EDGE_NS = 20
FIT_LEVELS = ("relax", "stored", "after", "amplified", "held", "column")  # measured in each fit row


def includes(pixel=False):
    lines = [f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'benches/row.spice'}"]
    if pixel:
        lines.append(f".include {ROOT / 'benches/photodiode.spice'}")
    lines += [f".include {ROOT / 'circuits/core.spice'}",
              f".include {ROOT / 'circuits/caycol.spice'}"]
    return "\n".join(lines)


# DECKS

def channel(column):
    """The channel and its load, with the column driven through 5 kOhm from a source."""
    return f"""vcolumn source 0 {column}
rfollower source col 5k
xcolumn col 0 cparasitic c={{c_col}}
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={{w_next}} l={{w_next}}"""


def column_source():
    """PWL of the column source over the reset row and the three fit rows."""
    row = ROW_US
    reset = T_RST_US
    edge = COLUMN_EDGE_NS / 1000
    points = [(0, COLUMN_HIGH), (2 * row, COLUMN_HIGH), (2 * row + edge, COLUMN_FULL),
              (2 * row + reset, COLUMN_FULL), (2 * row + reset + edge, COLUMN_HIGH),
              (3 * row, COLUMN_HIGH), (3 * row + edge, COLUMN_LOW)]
    return " ".join(f"{time:.4f}u {level}" for time, level in points)


def fit_deck():
    measures = []
    for row in (1, 2, 3):
        start = row * ROW_US
        times = {"relax": T_PHR_US - BEFORE_US, "stored": T_PHR_US, "after": T_RST_US - BEFORE_US,
                 "amplified": T_PHS_US - BEFORE_US, "held": T_HOLD_US}
        for name, time in times.items():
            node = "col" if name == "stored" else "out"
            measures.append(f"meas tran {name}_{row} find v({node}) at={start + time:.4f}u")
        measures.append(f"meas tran column_{row} find v(col) at={start + T_PHS_US - BEFORE_US:.4f}u")
    measures = "\n".join(measures)
    return f"""caycol model fit: block runs of the CDS stage and core at code {FIT_CODE}
{includes()}
vdd vdda 0 {{vdd}}
vclk vclk 0 {{vclk}}
ibias_src vdda ibias {{ibias}}
xdrivers rs rst phr phs vref 0 row_drivers
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps c1={FIT_CODE} c2={FIT_CODE} c3={FIT_CODE} c4={FIT_CODE}
{channel(f"pwl({column_source()})")}
.control
option numdgt=8
tran 2n {4 * ROW_US}u
{measures}
wrdata amplify.dat v(out)
.endc
.end
"""


def code_deck(vclk):
    """Relaxed output at every code: both switches closed, so the OTA sits in unity gain."""
    steps = []
    for code in range(CODES):
        for bit in range(5):
            steps.append(f"alter vtrim{bit} dc = {vclk if (code >> bit) & 1 else 0}")
        steps.append("op")
        steps.append(f"let vos_{code} = v(out)")
        steps.append(f"print vos_{code}")
    steps = "\n".join(steps)
    return f"""caycol model fit: relaxed output at each trim code
{includes()}
vdd vdda 0 {{vdd}}
vclk vclk 0 {{vclk}}
ibias_src vdda ibias {{ibias}}
vref_src ref_src 0 {{vref}}
rref ref_src vref {{r_ref}}
vphr phr_src 0 {{vclk}}
rphr phr_src phr {{r_clk}}
vphs phs_src 0 {{vclk}}
rphs phs_src phs {{r_clk}}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
{channel(COLUMN_HIGH)}
.control
option numdgt=8
{steps}
.endc
.end
"""


def read_deck():
    """A dark and a full read of the whole channel, as the read bench makes them."""
    return f"""caycol model check: a dark and a full read on transistors
{includes(pixel=True)}
.param iph=4.3
.csparam t_row_c={{t_row}} t_phr_c={{t_phr}} t_phs_c={{t_phs}} t_hold_c={{t_hold}} iph_c={{iph}}
vdd vdda 0 {{vdd}}
vclk vclk 0 {{vclk}}
vpix vpix 0 {{vpix}}
ibias_src vdda ibias {{ibias}}
xdrivers rs rst phr phs vref 0 row_drivers
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd light 0 photodiode iph={{iph}}
vlight light 0 pwl(0 0 {{t_row+t_light}} 0 {{t_row+t_light+edge_light}} 1 {{t_row+t_light+w_light}} 1
+ {{t_row+t_light+w_light+edge_light}} 0)
xcolumn col 0 cparasitic c={{c_col}}
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={{w_next}} l={{w_next}}
.control
option numdgt=8

* EXPOSURE SEARCH
* the photocurrent is rescaled until the full read's column difference is 0.5 V within 1 mV
let light_na = iph_c
let attempt = 0
while attempt < 4
  alterparam iph = $&light_na
  reset
  tran 5n 24u
  let a2 = 2*t_row_c + t_phr_c
  let b2 = 2*t_row_c + t_phs_c - 20n
  meas tran sig_full find v(col) at=$&a2
  meas tran rst_full find v(col) at=$&b2
  let signal = rst_full - sig_full
  if abs(signal - 0.5) < 1m
    break
  end
  let light_na = light_na * 0.5 / signal
  let attempt = attempt + 1
end
let h1 = t_row_c + t_hold_c
let h2 = 2*t_row_c + t_hold_c
meas tran held_1 find v(out) at=$&h1
meas tran held_2 find v(out) at=$&h2
print signal
wrdata read.dat v(col) v(phr) v(phs) v(out)
.endc
.end
"""


# RUNS

def simulate(name, deck, folder):
    return measures(run_ngspice(name, deck, folder), folder / f"{name}.log")


def measures(text, source):
    """Every 'name = number' line of an ngspice log; a name met twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise BenchError(f"{source}: {match.group(1)} is {value}")
        values[match.group(1).lower()] = value
    return values


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


# FIT

def fit_parameters(fit, codes, vref, amplify):
    """Model parameters from the block runs.

    fit holds the levels of rows 1 to 3 of the fit deck, codes the relaxed output at each code,
    and amplify the time and output of the fit run, for slew and settling of row 2.
    """
    row = {index: dict(zip(FIT_LEVELS, require(fit, [f"{name}_{index}" for name in FIT_LEVELS],
                                               "fit run")))
           for index in (1, 2, 3)}
    require(codes, [f"vos_{code}" for code in range(CODES)], "code run")

    swing = {index: row[index]["column"] - row[index]["stored"] for index in (1, 2)}
    if abs(swing[2] - swing[1]) < 0.1:
        raise BenchError(f"the fit run's column step is {swing[2] - swing[1]:.4f} V, not a full swing")
    moved = {index: row[index]["after"] - row[index]["amplified"] for index in (1, 2)}
    gain = (moved[2] - moved[1]) / (swing[2] - swing[1])

    step_in = {index: row[index]["held"] - row[index]["amplified"] for index in (1, 3)}
    level = {index: row[index]["column"] for index in (1, 3)}
    if abs(level[1] - level[3]) < 0.1:
        raise BenchError("the fit run's two column levels are too close for the pedestal's slope")
    slope = (step_in[1] - step_in[3]) / (level[1] - level[3])

    # Codes come from operating points; they are moved together onto the transient's relaxed
    # level at the fit code, so the model's dark level is that of the transient.
    relaxed = row[1]["relax"] - vref
    shift = relaxed - (codes[f"vos_{FIT_CODE}"] - vref)
    vos = [codes[f"vos_{code}"] - vref + shift for code in range(CODES)]

    slew, tau = settling(*amplify, start=2 * ROW_US + T_RST_US, end=2 * ROW_US + T_PHS_US)
    return {
        "gain": gain,
        "step_rst": row[1]["amplified"] - row[1]["relax"],
        "step_in": step_in[1],
        "step_in_slope": slope,
        "col_ref": level[1],
        "slew_v_per_us": slew,
        "tau_ns": tau,
        **{f"vos_{code}": vos[code] for code in range(CODES)},
    }, {"dc_shift_uv": 1e6 * shift,
        "step_rst_edge_mv": 1e3 * (row[1]["after"] - row[1]["relax"]),
        "step_rst_low_mv": 1e3 * (row[3]["amplified"] - row[3]["relax"])}


def settling(time, out, start, end):
    """Slew rate (V/us) and time constant (ns) of the output's step between start and end (us).

    The slew rate is the steepest slope; tau comes from the times at which the remaining error
    falls through 10% and 1% of the step.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    window = (time >= start * 1e-6) & (time <= end * 1e-6)
    if np.count_nonzero(window) < 10:
        raise BenchError("the amplify window holds under 10 points")
    t, v = time[window], out[window]
    final = v[-1]
    step = final - v[0]
    if abs(step) < 0.1:
        raise BenchError(f"the amplify step is {step:.4f} V, too small to fit slew and settling")
    slope = np.diff(v) / np.diff(t)
    slew = float(np.max(np.abs(slope))) * 1e-6
    error = np.abs(v - final) / abs(step)
    crossings = []
    for share in (0.1, 0.01):
        above = np.nonzero(error > share)[0]
        if len(above) == 0 or above[-1] + 1 >= len(t):
            raise BenchError(f"the output never settles within {share:.0%} of its step")
        index = above[-1]
        fraction = (error[index] - share) / (error[index] - error[index + 1])
        crossings.append(t[index] + fraction * (t[index + 1] - t[index]))
    tau = (crossings[1] - crossings[0]) / math.log(10)
    return slew, tau * 1e9


def write_parameters(parameters, path, corner):
    lines = [f"# fitted by scripts/model_bench.py at corner {corner}"]
    lines += [f"{name} = {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


# MODEL

def record(time, col, phr, phs, vclk, holds_us):
    """Playback lines for the model: the transistor run's column and clocks, with print marks."""
    threshold = vclk / 2
    lines = []
    marks = sorted(holds_us)
    for index, moment in enumerate(time):
        while marks and marks[0] * 1e-6 <= moment:
            mark = marks.pop(0) * 1e-6
            column = float(np.interp(mark, time, col))
            lines.append(f"{mark * 1e9:.4f} {column:.9f} {int(np.interp(mark, time, phr) > threshold)} "
                         f"{int(np.interp(mark, time, phs) > threshold)} 1")
        lines.append(f"{moment * 1e9:.4f} {col[index]:.9f} {int(phr[index] > threshold)} "
                     f"{int(phs[index] > threshold)} 0")
    if marks:
        raise BenchError(f"the record ends before {marks[0]} us")
    return "\n".join(lines) + "\n"


def run_model(folder, parameters_path, record_path, vref):
    binary = compile_icarus([ROOT / "model/caycol_model.sv", ROOT / "model/playback_tb.sv"],
                            folder / "playback.vvp", folder / "playback.compile.log")
    log = folder / "playback.log"
    output = run_icarus(binary, [f"+model_params={parameters_path}", f"+record={record_path}",
                                 f"+vref={vref}", f"+code={FIT_CODE}"], log)
    return measures(output, log)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vref = float(environment("SIGNOFF_VREF"))
    vclk = float(environment("SIGNOFF_VCLK"))
    corner = environment("SIGNOFF_CORNER")

    # BLOCK RUNS AND FIT
    fit = simulate("fit", fit_deck(), folder)
    codes = simulate("codes", code_deck(vclk), folder)
    time, (out,) = read_wrdata(folder / "amplify.dat", 1)
    parameters, checks = fit_parameters(fit, codes, vref, (time, out))
    parameters_path = folder / "model.params"
    write_parameters(parameters, parameters_path, corner)

    # TRANSISTORS
    read = simulate("read", read_deck(), folder)
    held = require(read, ["held_1", "held_2"], "read run")
    time, (col, phr, phs, _) = read_wrdata(folder / "read.dat", 4)

    # MODEL
    holds = [ROW_US + T_HOLD_US, 2 * ROW_US + T_HOLD_US]
    record_path = folder / "record.txt"
    record_path.write_text(record(time, col, phr, phs, vclk, holds))
    model = require(run_model(folder, parameters_path, record_path, vref), ["held_1", "held_2"],
                    "model run")

    # FIGURES
    print(f"gain = {parameters['gain']:.6f}")
    print(f"step_rst_mv = {1e3 * parameters['step_rst']:.4f}")
    print(f"step_in_mv = {1e3 * parameters['step_in']:.4f}")
    print(f"step_in_slope = {parameters['step_in_slope']:.6f}")
    print(f"slew_v_per_us = {parameters['slew_v_per_us']:.3f}")
    print(f"tau_ns = {parameters['tau_ns']:.3f}")
    print(f"vos_16_mv = {1e3 * parameters['vos_16']:.4f}")
    print(f"span_mv = {1e3 * (parameters['vos_31'] - parameters['vos_0']) / GAIN:.4f}")
    for name, value in checks.items():
        print(f"{name} = {value:.4f}")
    print(f"dark_out_v = {held[0]:.6f}")
    print(f"full_out_v = {held[1]:.6f}")
    print(f"dark_model_v = {model[0]:.6f}")
    print(f"full_model_v = {model[1]:.6f}")
    print(f"dark_err_mv = {abs(1e3 * (model[0] - held[0]) / GAIN):.4f}")
    print(f"full_err_mv = {abs(1e3 * (model[1] - held[1]) / GAIN):.4f}")


if __name__ == "__main__":
    run_bench(main, "model bench")
