#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure import (BenchError, compile_icarus, environment, netlist_lines, read_table, read_wrdata,
                     run_bench, run_icarus, run_ngspice, settle_time)

ROOT = Path.cwd()
GAIN = 4.0  # nominal CDS gain, refers output levels to the column line
CODES = 32
FIT_CODE = 16
HELDOUT_CODE = 31
HELDOUT_LIGHT = 0.5  # share of the full read's photocurrent, for a column swing near 0.25 V
ROW_US = 8.0
T_PHR_US, T_RST_US, T_PHS_US, T_HOLD_US = 2.0, 2.2, 5.0, 7.5
EDGE_ROW_US = 0.01
BEFORE_US = 0.02  # reads just ahead of an edge
SETTLE_BAND_V = 2e-3  # the read bench's band, 0.1% of the 2 V step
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


def fit_deck(rows=3):
    measures = []
    for row in range(1, rows + 1):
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
tran 2n {(rows + 1) * ROW_US}u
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


def pixel_channel(light_na, codes, lit_row=1):
    """The pixel, column and channel of the read bench, with the trim code of rows 0 and 1 and
    of the rows after them, and the light on at the end of lit_row, for the row after it."""
    first, later = codes
    start = f"{lit_row}*t_row+t_light"
    return f"""{includes(pixel=True)}
.param iph={light_na}
.csparam t_row_c={{t_row}} t_phr_c={{t_phr}} t_phs_c={{t_phs}} t_hold_c={{t_hold}} iph_c={{iph}}
vdd vdda 0 {{vdd}}
vclk vclk 0 {{vclk}}
vpix vpix 0 {{vpix}}
ibias_src vdda ibias {{ibias}}
xdrivers rs rst phr phs vref 0 row_drivers
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps c1={first} c2={later} c3={later} c4={later}
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd light 0 photodiode iph={{iph}}
vlight light 0 pwl(0 0 {{{start}}} 0 {{{start}+edge_light}} 1 {{{start}+w_light}} 1
+ {{{start}+w_light+edge_light}} 0)
xcolumn col 0 cparasitic c={{c_col}}
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={{w_next}} l={{w_next}}"""


def read_deck():
    """A dark and a full read of the whole channel, as the read bench makes them."""
    return f"""caycol model check: a dark and a full read on transistors
{pixel_channel(4.3, (FIT_CODE, FIT_CODE))}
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
let light_found = light_na
print signal
print light_found
wrdata read.dat v(col) v(phr) v(phs) v(out)
.endc
.end
"""


def heldout_deck(light_na):
    """Reads that the fit never saw: about half the full swing at code 16 in row 1, lit during
    the reset row, then dark at code 31 in row 2.

    The code changes between the rows, because an operating point at code 31 stalls at ff_cold.
    """
    return f"""caycol model check: a half-swing read and a dark read at code {HELDOUT_CODE} on transistors
{pixel_channel(light_na, (FIT_CODE, HELDOUT_CODE), lit_row=0)}
.control
option numdgt=8
tran 5n 24u
let a1 = t_row_c + t_phr_c
let b1 = t_row_c + t_phs_c - 20n
let h1 = t_row_c + t_hold_c
let h2 = 2*t_row_c + t_hold_c
meas tran sig_half find v(col) at=$&a1
meas tran rst_half find v(col) at=$&b1
meas tran held_1 find v(out) at=$&h1
meas tran held_2 find v(out) at=$&h2
let swing = rst_half - sig_half
print swing
wrdata heldout.dat v(col) v(phr) v(phs) v(out)
.endc
.end
"""


SWITCHES = ("xsrst_p", "xsrst_n", "xdummy")
GATE_RISES = {"xsrst_p": True, "xsrst_n": False, "xdummy": False}  # phr_b rises, phr_t falls
BULKS = {"vclk": "vclk", "vdda": "vdda", "vssa": "0"}


def stage_devices(text):
    """The S_rst halves, the dummy and Cf of the CDS stage, as (nets, model and sizes) by name."""
    devices = {}
    for number, line in netlist_lines(text):
        fields = line.split()
        name = fields[0].lower()
        if name in SWITCHES:
            if len(fields) < 6:
                raise BenchError(f"cds_stage line {number}: {name} has too few fields")
            devices[name] = (fields[1:5], " ".join(fields[5:]))
        elif name == "xcf":
            if len(fields) < 4:
                raise BenchError(f"cds_stage line {number}: xcf has too few fields")
            devices[name] = (fields[1:3], " ".join(fields[3:]))
    missing = [name for name in SWITCHES + ("xcf",) if name not in devices]
    if missing:
        raise BenchError(f"the CDS stage has no {', '.join(missing)}")
    return devices


def charge_deck(devices):
    """Charge that each switch releases into its terminals at the falling edge of phr (negative
    where it takes charge up, as the dummy does), with both terminals held at vref as the island
    and out are in the reset phase, and the value of Cf.

    Every switch takes the gate edge of its design phase. The gate net of the netlist is not
    used, so that a switch wired to the wrong phase shows in the step and not in this run.
    """
    lines = []
    measures = []
    for name in SWITCHES:
        (_, _, _, bulk), sizes = devices[name]
        if bulk.lower() not in BULKS:
            raise BenchError(f"{name}'s bulk {bulk} is none of {', '.join(BULKS)}")
        low, high = ("0", "{vclk}") if GATE_RISES[name] else ("{vclk}", "0")
        gate = f"pwl(0 {low} 10n {low} {{10e-9+edge_clk}} {high})"
        lines += [f"vgate_{name} gate_{name} 0 {gate}",
                  f"va_{name} a_{name} 0 {{vref}}",
                  f"vb_{name} b_{name} 0 {{vref}}",
                  f"{name} a_{name} gate_{name} b_{name} {BULKS[bulk.lower()]} {sizes}"]
        measures += [f"meas tran qa_{name} integ i(va_{name}) from=5n to=60n",
                     f"meas tran qb_{name} integ i(vb_{name}) from=5n to=60n",
                     f"let q_{name} = qa_{name} + qb_{name}",
                     f"print q_{name}"]
    lines += ["vcf cf_top 0 pwl(0 0 10n 0 20n 1)", f"xcf cf_top 0 {devices['xcf'][1]}"]
    measures += ["meas tran q_cf integ i(vcf) from=5n to=60n", "let cf = -q_cf", "print cf"]
    body = "\n".join(lines)
    checks = "\n".join(measures)
    return f"""caycol model fit: charge released by the S_rst halves and the dummy, and Cf
.include {environment('SIGNOFF_HEADER')}
.include {ROOT / 'benches/row.spice'}
vdd vdda 0 {{vdd}}
vclk vclk 0 {{vclk}}
{body}
.control
option numdgt=8
tran 0.01n 60n
{checks}
.endc
.end
"""


def srst_share(step, charges):
    """Share of the S_rst halves' released charge that reached the island, from the fitted step.

    The island holds at virtual ground, so the charge that lands on it moves out by -q/Cf. The
    dummy's charge lands on the island whole, both its terminals being there.
    """
    released = charges["q_xsrst_p"] + charges["q_xsrst_n"]
    if charges["cf"] <= 0:
        raise BenchError(f"Cf reads {charges['cf']:.4g} F")
    if abs(released) < 1e-16:
        raise BenchError(f"the S_rst halves release {released:.3g} C, too little for a share")
    return (-charges["cf"] * step - charges["q_xdummy"]) / released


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
        "step_rst": reset_step(fit),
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


def compile_model(folder):
    return compile_icarus([ROOT / "model/caycol_model.sv", ROOT / "model/playback_tb.sv"],
                          folder / "playback.vvp", folder / "playback.compile.log")


def run_model(binary, name, parameters_path, record_path, vref, code, wave=None):
    log = binary.parent / f"{name}.log"
    arguments = [f"+model_params={parameters_path}", f"+record={record_path}", f"+vref={vref}",
                 f"+code={code}"]
    if wave:
        arguments.append(f"+wave={wave}")
    return measures(run_icarus(binary, arguments, log), log)


def read_wave(path):
    """Time (s) and output (V) of a model waveform written by the playback's +wave."""
    rows = read_table(path, 2)
    if len(rows) < 3:
        raise BenchError(f"{path} holds {len(rows)} points")
    data = np.array(rows)
    return data[:, 0] * 1e-9, data[:, 1]


def full_read_settling(time, out):
    """Settling of the full read (row 2) in us, over the read bench's window: from the middle of
    the rst edge to 20 ns before phs opens, into 2 mV of the level there."""
    start = (2 * ROW_US + T_RST_US + EDGE_ROW_US / 2) * 1e-6
    end = (2 * ROW_US + T_PHS_US - BEFORE_US) * 1e-6
    return 1e6 * settle_time(time, out, start, end, SETTLE_BAND_V)


def reset_step(fit):
    """The S_rst step at the output: row 1 before phs opens less the relaxed level before phr."""
    relax, amplified = require(fit, ["relax_1", "amplified_1"], "fit run")
    return amplified - relax


def play(folder, name, time, col, phr, phs, vclk):
    path = folder / f"{name}.txt"
    path.write_text(record(time, col, phr, phs, vclk, [ROW_US + T_HOLD_US, 2 * ROW_US + T_HOLD_US]))
    return path


def column_errors_mv(pairs):
    """Magnitude of model less transistors for each (model, transistors) pair of held outputs,
    referred to the column in mV."""
    return [abs(1e3 * (model - transistors) / GAIN) for model, transistors in pairs]


# BENCHES

def model_bench():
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
    [light] = require(read, ["light_found"], "read run")
    time, (col, phr, phs, out) = read_wrdata(folder / "read.dat", 4)
    settle_transistors = full_read_settling(time, out)
    record_path = play(folder, "record", time, col, phr, phs, vclk)

    heldout = simulate("heldout", heldout_deck(light * HELDOUT_LIGHT), folder)
    held_heldout = require(heldout, ["held_1", "held_2"], "held-out run")
    [swing] = require(heldout, ["swing"], "held-out run")
    time, (col, phr, phs, _) = read_wrdata(folder / "heldout.dat", 4)
    heldout_path = play(folder, "heldout", time, col, phr, phs, vclk)

    # MODEL
    # The model's code is static, so the held-out record plays once at each of its two codes.
    binary = compile_model(folder)
    wave = folder / "model_wave.txt"
    model = require(run_model(binary, "playback", parameters_path, record_path, vref, FIT_CODE, wave),
                    ["held_1", "held_2"], "model run")
    settle_model = full_read_settling(*read_wave(wave))
    [half_heldout] = require(run_model(binary, "playback_half", parameters_path, heldout_path, vref,
                                       FIT_CODE), ["held_1"], "model run of the half swing")
    [dark_heldout] = require(run_model(binary, "playback_code31", parameters_path, heldout_path, vref,
                                       HELDOUT_CODE), ["held_2"], "model run at code 31")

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
    dark_error, full_error = column_errors_mv(zip(model, held))
    print(f"dark_err_mv = {dark_error:.4f}")
    print(f"full_err_mv = {full_error:.4f}")
    print(f"settle_us = {settle_transistors:.4f}")
    print(f"settle_model_us = {settle_model:.4f}")
    print(f"heldout_swing_v = {swing:.4f}")
    print(f"heldout_half_out_v = {held_heldout[0]:.6f}")
    print(f"heldout_dark_out_v = {held_heldout[1]:.6f}")
    heldout_errors = column_errors_mv([(dark_heldout, held_heldout[1]), (half_heldout, held_heldout[0])])
    print(f"heldout_dark_err_mv = {heldout_errors[0]:.4f}")
    print(f"heldout_half_err_mv = {heldout_errors[1]:.4f}")
    print(f"heldout_err_mv = {max(heldout_errors):.4f}")


def fit_bench():
    folder = Path(environment("SIGNOFF_DIR"))

    fit = simulate("fit", fit_deck(rows=1), folder)
    step = reset_step(fit)
    devices = stage_devices((ROOT / "circuits/cds_stage.spice").read_text())
    charges = simulate("charge", charge_deck(devices), folder)
    require(charges, ["q_xsrst_p", "q_xsrst_n", "q_xdummy", "cf"], "charge run")
    share = srst_share(step, charges)

    print(f"step_rst_mv = {1e3 * step:.4f}")
    print(f"srst_charge_fc = {1e15 * (charges['q_xsrst_p'] + charges['q_xsrst_n']):.4f}")
    print(f"dummy_charge_fc = {1e15 * charges['q_xdummy']:.4f}")
    print(f"cf_ff = {1e15 * charges['cf']:.3f}")
    print(f"srst_share = {share:.4f}")


def main(arguments):
    benches = {(): model_bench, ("fit",): fit_bench}
    if tuple(arguments) not in benches:
        raise BenchError(f"unknown arguments {' '.join(arguments)}; give none, or fit")
    benches[tuple(arguments)]()


if __name__ == "__main__":
    run_bench(lambda: main(sys.argv[1:]), "model bench")
