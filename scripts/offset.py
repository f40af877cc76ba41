#!/usr/bin/env python3
import math
import re
from pathlib import Path

from measure import BenchError, compile_icarus, environment, run_bench, run_icarus, run_ngspice

ROOT = Path.cwd()
GAIN = 4.0  # nominal CDS gain, refers output levels to the column line
PROBE_CODES = (8, 16, 24)
TRIM_LINE = re.compile(r"^trim code=(\d+) fail=([01]) reason=(\S+) unclamped_milli=(-?\d+)\s*$")
HELD_LINE = re.compile(r"^held_(\d)\s*=\s*(\S+)")


def deck_text(codes, rows):
    """A deck of `rows` rows after the reset row; codes[k] holds in row k + 1 (the first also in row 0)."""
    codes = list(codes) + [codes[-1]] * (4 - len(codes))
    c1, c2, c3, c4 = codes
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    stop = (rows + 1) * 8
    measures = "\n".join(
        f"let when = {row} * t_row_c + t_hold_c\n"
        f"meas tran held_{row} find v(out) at=$&when"
        for row in range(1, rows + 1))
    return f"""caycol offset: dark reads at set codes
.include {header}
.include {netlist}
.include {ROOT / 'benches/row.spice'}
.include {ROOT / 'benches/photodiode.spice'}
.include {ROOT / 'circuits/core.spice'}
.include {ROOT / 'circuits/caycol.spice'}
.csparam t_row_c={{t_row}} t_hold_c={{t_hold}}
vdd vdda 0 {{vdd}}
vclk vclk 0 {{vclk}}
vpix vpix 0 {{vpix}}
ibias_src vdda ibias {{ibias}}
xdrivers rs rst phr phs vref 0 row_drivers
xcode trim4 trim3 trim2 trim1 trim0 0 trim_steps c1={c1} c2={c2} c3={c3} c4={c4}
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd 0 0 photodiode
xcolumn col 0 cparasitic c={{c_col}}
xchannel col vref ibias phr phs trim4 trim3 trim2 trim1 trim0 out vclk vdda 0 caycol
xnext out 0 cap_cmim w={{w_next}} l={{w_next}}
.control
option numdgt=8
tran 5n {stop}u
{measures}
.endc
.end
"""


def simulate(name, codes, rows, folder):
    text = run_ngspice(name, deck_text(codes, rows), folder)
    deck, log = f"{name}.sp", folder / f"{name}.log"
    held = {}
    for line in text.splitlines():
        match = HELD_LINE.match(line.strip())
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{deck}: held_{match.group(1)} is {value}, see {log}")
            held[int(match.group(1))] = value
    missing = [row for row in range(1, rows + 1) if row not in held]
    if missing:
        raise BenchError(f"{deck}: no held level for rows {missing}, see {log}")
    return [held[row] for row in range(1, rows + 1)]


def trim_code(readings_uv, folder):
    binary = compile_icarus([ROOT / "rtl/trim_engine.sv", ROOT / "tb/trim_tester.sv"],
                            folder / "trim_tester.vvp", folder / "trim_tester.compile.log")
    arguments = [f"+r{code}={value}" for code, value in zip(PROBE_CODES, readings_uv)]
    output = run_icarus(binary, arguments, folder / "trim_tester.log")
    for line in output.splitlines():
        match = TRIM_LINE.match(line.strip())
        if match:
            code, failed, reason, unclamped = match.groups()
            return int(code), failed == "1", reason, int(unclamped) / 1000
    raise BenchError(f"the trim tester printed no result line: {output!r}")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vref = float(environment("SIGNOFF_VREF"))

    # PROBE CODES
    probe = simulate("offset_probe", PROBE_CODES, 3, folder)
    readings_uv = [round(1e6 * (level - vref)) for level in probe]

    # TRIM PROCEDURE
    code, failed, reason, unclamped = trim_code(readings_uv, folder)
    print(f"trim_code = {code}")
    print(f"unclamped_code = {unclamped}")
    if failed:
        raise BenchError(f"the trim procedure rejected the part ({reason}); readings {readings_uv} uV")

    # TRIMMED READ
    # row 1 repeats code 16 to show that the sample's mismatch is the same in both runs
    repeat, trimmed = simulate("offset_trimmed", (16, code), 2, folder)
    raw_mv = 1e3 * (probe[1] - vref) / GAIN
    print(f"raw_mv = {raw_mv:.5f}")
    print(f"trimmed_mv = {abs(1e3 * (trimmed - vref) / GAIN):.5f}")
    print(f"repeat_uv = {abs(1e6 * (repeat - probe[1]) / GAIN):.3f}")


if __name__ == "__main__":
    run_bench(main, "offset bench")
