#!/usr/bin/env python3
import math

import numpy as np

from measure import run_post
from stress_post import GAIN, at, load_run, param, voltage

SUBSTRATE = "0"
ORDERS = ("vdda_first", "vclk_first")
STEADY = "steady"


def junctions(devices):
    """Every junction as (p side, n side, device, name): each MOS drain and source against its bulk,
    and each n-well against the substrate once, under the first PMOS found in it."""
    listed = []
    wells = set()
    for device in devices:
        for end, net in (("drain", device.drain), ("source", device.source)):
            if device.polarity == "n":
                listed.append((device.bulk, net, device.path, f"{end} {net} to bulk {device.bulk}"))
            else:
                listed.append((net, device.bulk, device.path, f"{end} {net} to well {device.bulk}"))
        if device.polarity == "p" and device.bulk not in wells:
            wells.add(device.bulk)
            listed.append((SUBSTRATE, device.bulk, device.path, f"n-well {device.bulk} to substrate"))
    return listed


def second_row(params):
    """The row whose read follows a pixel reset made with both rails up, and its hold instant."""
    t_row, t_hold = param(params, "t_row"), param(params, "t_hold")
    rails_up = param(params, "t_second") + param(params, "t_ramp")
    first = math.ceil(rails_up / t_row - 1e-9)
    return first + 1, (first + 1) * t_row + t_hold


def main(folder):
    channels = tuple(f"x{copy}.xchannel" for copy in ORDERS + (STEADY,))
    params, ports, devices, vectors = load_run(folder, "powerup.raw", channels)
    times = vectors["time"]

    # FORWARD BIAS
    worst = (-np.inf, "", "", 0.0)
    by_copy = {}
    for p_side, n_side, path, name in junctions(devices):
        bias = voltage(vectors, p_side) - voltage(vectors, n_side)
        index = int(np.argmax(bias))
        entry = (float(bias[index]), path, name, float(times[index]))
        worst = max(worst, entry, key=lambda item: item[0])
        copy = path.split(".", 1)[0]
        by_copy[copy] = max(by_copy.get(copy, entry), entry, key=lambda item: item[0])
    value, path, name, time = worst
    print(f"forward_max_mv = {1000 * value:.1f}")
    print(f"  at {path}, {name}, {time * 1e6:.3f} us")
    for copy, (value, path, name, time) in sorted(by_copy.items()):
        print(f"  worst of {copy}: {1000 * value:.1f} mV at {path}, {name}, {time * 1e6:.3f} us")

    # SECOND ROW
    # The channel's own share leaves out the change of the column difference, which is the
    # pixel's reset lag.
    row, hold = second_row(params)
    start = row * param(params, "t_row")
    signal_at = start + param(params, "t_phr") - 20e-9
    reset_at = start + param(params, "t_phs") - 20e-9

    def read(copy):
        col = ports[f"x{copy}.xchannel"]["col"]
        difference = at(vectors, col, reset_at) - at(vectors, col, signal_at)
        return at(vectors, ports[f"x{copy}"]["out"], hold), difference

    steady, steady_difference = read(STEADY)
    errors = {}
    for order in ORDERS:
        held, difference = read(order)
        errors[order] = 1000 * (held - steady) / GAIN
        print(f"second_row_error_{order}_mv = {errors[order]:.3f}")
        print(f"second_row_channel_{order}_mv = {errors[order] + 1000 * (difference - steady_difference):.3f}")
    worse = max(ORDERS, key=lambda order: abs(errors[order]))
    print(f"second_row_error_mv = {abs(errors[worse]):.3f}")
    print(f"  row {row}, held at {hold * 1e6:.2f} us, against {steady:.4f} V on steady rails; worse with {worse}")


if __name__ == "__main__":
    run_post(main, "powerup post")
