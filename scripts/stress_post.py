#!/usr/bin/env python3
import re
from collections import namedtuple
from fnmatch import fnmatch

import numpy as np

from measure import netlist_lines, run_post, spice_number

MOS = re.compile(r"^sg13_(?:hv|lv)_([np])mos$")
PASSIVES = {"cparasitic", "cap_cmim", "rppd", "rhigh", "rsil", "dantenna", "dpantenna", "ptap1", "ntap1"}
GROUND = {"0", "gnd"}
TRIM_PINS = {f"trim{bit}" for bit in range(5)}
RAILS = {"vclk", "vdda", "0"}

# RATINGS
RATING = 3.3   # V, gate-source, gate-drain and drain-source of every HV device
HOLD = 2e-9    # s, shortest stress that counts
ON = 0.5       # V of gate-source past zero, in the device's own polarity
GAIN = 4       # held output over column difference

# GROUPS
# In the order printed. The bench's photodiode model is no part of the channel.
GROUPS = ("pixel_reset", "pixel_follower", "pixel_select", "column_load", "s_in", "s_rst", "cds_clocks",
          "output_clamp", "ota", "trim_inverters", "trim_dac")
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
    ("cds_clocks", "xchannel.xcds.xleak_*"),
    ("output_clamp", "xchannel.xcds.xoc*"),
)
CHANNEL = "xchannel"
CORE = "xchannel.xcore"
OTA = "xchannel.xcore.xota"

Device = namedtuple("Device", "path polarity drain gate source bulk")


def positional(line):
    """The tokens of an element or .subckt line that are not parameter assignments."""
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line)
    return [token for token in line.split() if "=" not in token]


def read_netlist(folder):
    """Subcircuits, top-level instances and plain numeric .params of the deck signoff ran (run.sp)
    and its cells. A .param set by an expression is kept as its text."""
    subcircuits = {}
    top = []
    params = {}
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
            elif keyword == ".param" and current is None:
                for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)", line[len(".param"):]):
                    params[key] = value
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
    return subcircuits, top, params


def param(params, name):
    """A numeric .param of the deck; a missing one or an expression is an error."""
    if name not in params:
        raise ValueError(f"run.sp: no .param {name}")
    try:
        return spice_number(params[name])
    except ValueError:
        raise ValueError(f"run.sp: .param {name} = {params[name]} is not a number") from None


def flatten(subcircuits, instances, prefix="", nets=None, ports=None):
    """Every MOS as a Device, with nets named as ngspice names them. When ports is a dict, it
    gains the net on each port of every subcircuit instance, by instance path."""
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
                raise ValueError(f"{path}: a MOS needs drain, gate, source and bulk, not {len(resolved)} nodes")
            devices.append(Device(path, kind.group(1), *resolved))
        elif model in subcircuits:
            body_ports, body = subcircuits[model]
            if len(body_ports) != len(resolved):
                raise ValueError(f"{path}: {len(resolved)} nodes for the {len(body_ports)} ports of {model}")
            mapping = dict(zip(body_ports, resolved))
            if ports is not None:
                ports[path] = mapping
            devices += flatten(subcircuits, body, path + ".", mapping, ports)
        elif model not in PASSIVES and name[0] == "x":
            raise ValueError(f"{path}: unknown subcircuit {model}")
    return devices


def group_of(device):
    """The device group of one MOS, by instance path and, inside the core, by its nets.

    The drawn core is extracted flat with renumbered devices and nets named after the schematic's
    (xtrim_group4 for xtrim.group4), so its devices are told apart by their nets: a trim pin on
    the gate with a rail on a diffusion is a bit inverter, and a device on a trim pin or on a net
    of the trim DAC is part of the DAC, whatever the polarity of its switches.
    """
    path, _, drain, gate, source, _ = device
    if any(fnmatch(path, pattern) for pattern in SKIPPED):
        return None
    for group, pattern in BY_PATH:
        if fnmatch(path, pattern):
            return group
    if path.startswith(CORE + "."):
        if gate in TRIM_PINS and {drain, source} & RAILS:
            return "trim_inverters"
        local = [net[len(CORE) + 1:] for net in (drain, gate, source) if net.startswith(CORE + ".")]
        if (gate in TRIM_PINS or path.startswith(CORE + ".xtrim.")
                or any(net.startswith("xtrim") for net in local)):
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
    vectors = dict(zip(names, table.T))
    if "time" not in vectors:
        raise ValueError(f"{path.name}: no time vector")
    if np.any(np.diff(vectors["time"]) <= 0):
        raise ValueError(f"{path.name}: time does not rise")
    return vectors


def voltage(vectors, net):
    if net == "0":
        return np.zeros_like(vectors["time"])
    try:
        return vectors[f"v({net})"]
    except KeyError:
        raise ValueError(f"no vector for net {net}") from None


def at(vectors, net, time):
    times = vectors["time"]
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time * 1e6:.3f} us lies outside the run")
    return float(np.interp(time, times, voltage(vectors, net)))


# WAVEFORM MEASURES
# Waveforms are taken as straight between the simulator's time points.

def runs_above(times, values, level):
    """Intervals over which values stay at or above level, as start and end times and the index
    ranges of the points inside."""
    above = values >= level
    steps = np.diff(above.astype(np.int8))
    first = np.flatnonzero(steps == 1) + 1
    last = np.flatnonzero(steps == -1)
    if above[0]:
        first = np.r_[0, first]
    if above[-1]:
        last = np.r_[last, len(values) - 1]

    start = times[first].astype(float)
    inner = first > 0
    index = first[inner]
    start[inner] = times[index - 1] + (level - values[index - 1]) / (values[index] - values[index - 1]) \
        * (times[index] - times[index - 1])
    end = times[last].astype(float)
    inner = last < len(values) - 1
    index = last[inner]
    end[inner] = times[index] + (values[index] - level) / (values[index] - values[index + 1]) \
        * (times[index + 1] - times[index])
    return start, end, first, last


def held_peak(times, values, width=HOLD):
    """The highest level that values hold for at least width without a break, which is the peak
    after a running minimum over width, with the start of that stretch."""
    if times[-1] - times[0] < width:
        raise ValueError(f"the run is shorter than {width * 1e9:g} ns")
    low, high = float(values.min()), float(values.max())
    for _ in range(60):
        if high - low < 1e-9:
            break
        middle = (low + high) / 2
        start, end, _, _ = runs_above(times, values, middle)
        if len(start) and np.max(end - start) >= width:
            low = middle
        else:
            high = middle
    start, end, _, _ = runs_above(times, values, low)
    return low, float(start[np.argmax(end - start)])


def stresses(vectors, device):
    """Gate-source, gate-drain and drain-source magnitudes of a MOS over time, and its drive past
    zero in its own polarity. The source is the lower diffusion of an NMOS and the higher of a
    PMOS at each instant, since a switch's diffusions trade roles."""
    vd, vg, vs = (voltage(vectors, net) for net in (device.drain, device.gate, device.source))
    low, high = np.minimum(vd, vs), np.maximum(vd, vs)
    if device.polarity == "n":
        vsource, vdrain, drive = low, high, vg - low
    else:
        vsource, vdrain, drive = high, low, high - vg
    return {"gate-source": np.abs(vg - vsource), "gate-drain": np.abs(vg - vdrain),
            "drain-source": high - low, "drive": drive}


def tdn_net(devices, ports):
    """The OTA's first-stage output: its tdn port in the schematic, the label tdn in the drawn core."""
    if OTA in ports and "tdn" in ports[OTA]:
        return ports[OTA]["tdn"]
    label = f"{CORE}.tdn"
    if any(label in (device.drain, device.gate, device.source) for device in devices):
        return label
    raise ValueError("tdn found neither as a port of the OTA nor as a net of the core")


def image_lag(vectors, params, ports, row, after):
    """Change of the held output from a dark read to a later one, over the gain, and the channel's
    own share of it once the change of the column difference (the pixel's reset lag) is taken out,
    both in mV at the column."""
    t_row, t_phr, t_phs, t_hold = (param(params, name) for name in ("t_row", "t_phr", "t_phs", "t_hold"))
    out, col = ports[CHANNEL]["out"], ports[CHANNEL]["col"]

    def read(index):
        start = index * t_row
        difference = at(vectors, col, start + t_phs - 20e-9) - at(vectors, col, start + t_phr - 20e-9)
        return at(vectors, out, start + t_hold), difference

    out_dark, difference_dark = read(row)
    out_after, difference_after = read(after)
    lag = 1000 * (out_after - out_dark) / GAIN
    return lag, lag + 1000 * (difference_after - difference_dark)


def load_run(folder, raw, instances):
    """The run's parameters, ports, devices and waveforms; each named instance must be there."""
    subcircuits, top, params = read_netlist(folder)
    ports = {}
    devices = flatten(subcircuits, top, ports=ports)
    vectors = read_raw(folder / raw)
    for name in instances:
        if name not in ports:
            raise ValueError(f"no instance {name} in the netlist")
    return params, ports, devices, vectors


def main(folder):
    params, ports, devices, vectors = load_run(folder, "stress.raw", (CHANNEL, CORE))
    times = vectors["time"]

    # DEVICE VOLTAGES
    worst = {}
    judged = []
    for device in devices:
        group = group_of(device)
        if group is None:
            continue
        waves = stresses(vectors, device)
        judged.append((device, waves))
        nets = f"gate {device.gate}, diffusions {device.drain} and {device.source}"
        entry = worst.setdefault(group, [(0.0, "", "")] * 3)
        for index, kind in enumerate(("gate-source", "gate-drain", "drain-source")):
            value = float(np.max(waves[kind]))
            if value > entry[index][0] or not entry[index][1]:
                entry[index] = (value, device.path, nets)

    missing = [group for group in GROUPS if group not in worst]
    if missing:
        raise ValueError(f"no devices in {', '.join(missing)}")

    # GATE RATING
    # Each device's held peak is worked out only while its raw peak could still beat the worst.
    candidates = sorted(((float(np.max(waves[kind])), device, kind, waves[kind])
                         for device, waves in judged for kind in ("gate-source", "gate-drain")),
                        key=lambda item: -item[0])
    held = (-np.inf, None, "", 0.0)
    for peak, device, kind, wave in candidates:
        if peak <= held[0]:
            break
        level, start = held_peak(times, wave)
        if level > held[0]:
            held = (level, device, kind, start)
    level, device, kind, start = held
    # Given to 1 mV, because at reltol = 1e-4 a node near 3.3 V is only known to 0.33 mV, and a
    # gate on vclk = 3.3 V would otherwise read over the rating by solver noise.
    print(f"vgate_max_v = {level:.3f}")
    print(f"  held {HOLD * 1e9:g} ns at {device.path}, {kind}, from {start * 1e6:.4f} us")

    print(f"vgate_peak_v = {candidates[0][0]:.4f}")
    edges = {}
    for peak, device, kind, wave in candidates:
        if peak <= RATING:
            break
        start, end, first, last = runs_above(times, wave, RATING)
        for begin_time, end_time, begin, stop in zip(start, end, first, last):
            if end_time - begin_time < HOLD:
                edge = (float(wave[begin:stop + 1].max()), kind, end_time - begin_time, begin_time)
                count = edges.get(device.path, (None, 0))[1] + 1
                edges[device.path] = (max(edge, edges.get(device.path, (edge, 0))[0]), count)
    print(f"  above {RATING} V gate-source or gate-drain for less than {HOLD * 1e9:g} ns, not judged:")
    for path, ((peak, kind, width, start), count) in edges.items():
        print(f"  edge at {path}, {kind} {peak:.4f} V for {width * 1e9:.2f} ns from {start * 1e6:.4f} us"
              f" (edges: {count})")

    # DRAIN RATING
    # A device counts when its drain-source is above the rating while it is on, for HOLD at least.
    on_count = 0
    for device, waves in judged:
        drain = waves["drain-source"]
        if np.max(drain) <= RATING:
            continue
        both = np.minimum(drain - RATING, waves["drive"] - ON)
        start, end, _, _ = runs_above(times, both, 0.0)
        longest = float(np.max(end - start)) if len(start) else 0.0
        on_count += longest >= HOLD
        print(f"  drain-source above {RATING} V at {device.path}, peak {np.max(drain):.4f} V at "
              f"{times[np.argmax(drain)] * 1e6:.4f} us, on for {longest * 1e9:.2f} ns of it")
    print(f"vds_on_count = {on_count}")

    # OTA HEADROOM
    tdn = tdn_net(devices, ports)
    headroom = voltage(vectors, ports[CORE]["vdda"]) - voltage(vectors, tdn)
    print(f"tdn_headroom_min_v = {np.min(headroom):.4f}")
    print(f"  {tdn} comes closest to vdda at {times[np.argmin(headroom)] * 1e6:.4f} us")

    # IMAGE LAG
    dark = param(params, "row_dark")
    for read in ("full", "saturated"):
        lag, channel = image_lag(vectors, params, ports, int(dark), int(param(params, f"row_{read}_lag")))
        print(f"lag_{read}_mv = {lag:.3f}")
        print(f"lag_{read}_channel_mv = {channel:.3f}")

    # PEAKS BY GROUP
    # the worst device of each figure is printed on a line of its own, without an equals sign
    for index, kind in enumerate(("vgs", "vgd", "vds")):
        for group in GROUPS:
            value, path, nets = worst[group][index]
            print(f"{kind}_max_{group}_v = {value:.4f}")
            print(f"  worst {kind} of {group} at {path} ({nets})")


if __name__ == "__main__":
    run_post(main, "stress post")
