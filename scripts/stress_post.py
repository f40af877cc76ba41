#!/usr/bin/env python3
import re
from fnmatch import fnmatch

import numpy as np

from measure import netlist_lines, run_post

MOS = re.compile(r"^sg13_(?:hv|lv)_([np])mos$")
PASSIVES = {"cparasitic", "cap_cmim", "rppd", "rhigh", "rsil", "dantenna", "dpantenna", "ptap1", "ntap1"}
GROUND = {"0", "gnd"}
TRIM_PINS = {f"trim{bit}" for bit in range(5)}
RAILS = {"vclk", "0"}

# GROUPS
# In the order printed. The bench's photodiode model is no part of the channel.
GROUPS = ("pixel_reset", "pixel_follower", "pixel_select", "column_load", "s_in", "s_rst", "cds_clocks",
          "ota", "trim_inverters", "trim_dac")
SKIPPED = ("xdiode.*",)
BY_PATH = (
    ("pixel_reset", "xpixel.xreset"),
    ("pixel_follower", "xpixel.xfollow"),
    ("pixel_select", "xpixel.xselect"),
    ("column_load", "xchannel.xload.*"),
    ("s_in", "xchannel.xcds.xsin_*"),
    ("s_rst", "xchannel.xcds.xsrst_*"),
    ("s_rst", "xchannel.xcds.xdummy"),
    ("cds_clocks", "xchannel.xcds.xph*"),
)
CORE = "xchannel.xcore."


def positional(line):
    """The tokens of an element or .subckt line that are not parameter assignments."""
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line)
    return [token for token in line.split() if "=" not in token]


def read_netlist(folder):
    """Subcircuits and top-level instances of the deck signoff ran (run.sp) and its cells."""
    subcircuits = {}
    top = []
    for name in ("run.sp", "cells.spice"):
        path = folder / name
        if not path.is_file():
            raise ValueError(f"{name}: no such file")
        try:
            lines = [line.lower() for _, line in netlist_lines(path.read_text(), titled=name == "run.sp")]
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        current = None
        in_control = False
        for line in lines:
            tokens = positional(line)
            if not tokens:
                continue
            keyword = tokens[0]
            if keyword == ".control":
                in_control = True
            elif keyword == ".endc":
                in_control = False
            elif in_control:
                continue
            elif keyword == ".subckt":
                if current is not None or len(tokens) < 2:
                    raise ValueError(f"{name}: bad .subckt line: {line}")
                current = tokens[1]
                subcircuits[current] = (tokens[2:], [])
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(f"{name}: .ends without .subckt")
                current = None
            elif keyword[0] in "xm":
                if len(tokens) < 3:
                    raise ValueError(f"{name}: bad instance line: {line}")
                (subcircuits[current][1] if current else top).append(tokens)
        if current is not None:
            raise ValueError(f"{name}: .subckt {current} has no .ends")
    return subcircuits, top


def flatten(subcircuits, instances, prefix="", nets=None):
    """Every MOS as (path, polarity, drain, gate, source), with nets named as ngspice names them."""
    nets = nets or {}
    devices = []
    for tokens in instances:
        name, *nodes = tokens
        if name[0] == "m":
            if len(nodes) < 5:
                raise ValueError(f"{prefix}{name}: a MOS needs four nodes and a model")
            nodes, model = nodes[:4], nodes[4]
        else:
            nodes, model = nodes[:-1], nodes[-1]
        path = prefix + name
        resolved = [node if node in GROUND else nets.get(node, prefix + node) for node in nodes]
        resolved = ["0" if node in GROUND else node for node in resolved]
        kind = MOS.match(model)
        if kind:
            if len(resolved) != 4:
                raise ValueError(f"{path}: a MOS needs four nodes, not {len(resolved)}")
            devices.append((path, kind.group(1), *resolved[:3]))
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(resolved):
                raise ValueError(f"{path}: {len(resolved)} nodes for the {len(ports)} ports of {model}")
            devices += flatten(subcircuits, body, path + ".", dict(zip(ports, resolved)))
        elif model not in PASSIVES and name[0] == "x":
            raise ValueError(f"{path}: unknown subcircuit {model}")
    return devices


def group_of(path, drain, gate, source):
    """The device group of one MOS, by instance path and, inside the core, by its nets.

    The drawn core is extracted flat with renumbered devices, so its devices are told apart by
    their nets: a trim pin on the gate with a rail on a diffusion is a steering inverter, and a
    device on a trim pin or a trim DAC net is part of the DAC.
    """
    if any(fnmatch(path, pattern) for pattern in SKIPPED):
        return None
    for group, pattern in BY_PATH:
        if fnmatch(path, pattern):
            return group
    if path.startswith(CORE):
        if gate in TRIM_PINS and {drain, source} & RAILS:
            return "trim_inverters"
        if gate in TRIM_PINS or ".xtrim." in path or any("xtrim" in net for net in (drain, gate, source)):
            return "trim_dac"
        return "ota"
    raise ValueError(f"{path}: belongs to no device group")


def read_raw(path):
    """Vectors of an ngspice binary rawfile with one real plot, by lower-case name."""
    if not path.is_file():
        raise ValueError(f"{path.name}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path.name}: not a binary rawfile")
    header = data[:marker].decode(errors="replace")
    fields = dict(re.findall(r"^([A-Za-z. ]+):[ \t]*(.*)$", header, re.M))
    if "complex" in fields.get("Flags", "").lower():
        raise ValueError(f"{path.name}: complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path.name}: header lacks the variable or point count") from error
    listing = header.split("\nVariables:\n", 1)
    rows = [line.split() for line in listing[-1].splitlines() if line.strip()] if len(listing) == 2 else []
    if len(rows) != count or any(len(row) < 3 for row in rows) or points < 2:
        raise ValueError(f"{path.name}: {len(rows)} variables listed for {count}, {points} points")
    names = [row[1].lower() for row in rows]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path.name}: {len(body)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path.name}: NaN or infinite values")
    return dict(zip(names, table.T))


def peaks(vectors, polarity, drain, gate, source):
    """Peak |vgs|, |vgd| and |vds| of one MOS. The source is the lower diffusion of an NMOS and
    the higher of a PMOS at each instant, since a switch's diffusions trade roles."""
    def voltage(net):
        if net == "0":
            return np.zeros_like(vectors["time"])
        try:
            return vectors[f"v({net})"]
        except KeyError:
            raise ValueError(f"no vector for net {net}") from None

    vd, vg, vs = voltage(drain), voltage(gate), voltage(source)
    low, high = np.minimum(vd, vs), np.maximum(vd, vs)
    vsource, vdrain = (low, high) if polarity == "n" else (high, low)
    return (float(np.max(np.abs(vg - vsource))), float(np.max(np.abs(vg - vdrain))),
            float(np.max(np.abs(vd - vs))))


def main(folder):
    subcircuits, top = read_netlist(folder)
    devices = flatten(subcircuits, top)
    vectors = read_raw(folder / "stress.raw")
    if "time" not in vectors:
        raise ValueError("stress.raw: no time vector")

    worst = {}
    for path, polarity, drain, gate, source in devices:
        group = group_of(path, drain, gate, source)
        if group is None:
            continue
        values = peaks(vectors, polarity, drain, gate, source)
        nets = f"gate {gate}, diffusions {drain} and {source}"
        entry = worst.setdefault(group, [(0.0, "", "")] * 3)
        for index, value in enumerate(values):
            if value > entry[index][0] or not entry[index][1]:
                entry[index] = (value, path, nets)

    missing = [group for group in GROUPS if group not in worst]
    if missing:
        raise ValueError(f"no devices in {', '.join(missing)}")

    # FIGURES
    # the worst device of each figure is printed on a line of its own, without an equals sign
    for index, kind in enumerate(("vgs", "vgd", "vds")):
        for group in GROUPS:
            value, path, nets = worst[group][index]
            print(f"{kind}_max_{group}_v = {value:.4f}")
            print(f"  worst {kind} of {group} at {path} ({nets})")


if __name__ == "__main__":
    run_post(main, "stress post")
