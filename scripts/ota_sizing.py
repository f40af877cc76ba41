#!/usr/bin/env python3
import argparse
import copy
import math
import sys
import tomllib

TRIODE_SHARE = 1 / 3  # VDS6 at most this share of Vov8 keeps M6 well inside triode

FIGURES = {
    "name", "vdd", "vss", "slew_rate", "c_comp", "c_load", "f3db", "gbw", "gain", "power",
    "degeneration", "degeneration_range", "pair_ic", "mirror_gm_ratio", "grid", "vic_max",
    "vic_min", "v_cascode", "out_max", "saturation_margin", "tail_overdrive", "tail_extra",
    "mirror_extra", "cmrr_db", "l_tail", "i_second", "a0_min_db", "l_mirror", "l_second",
    "l_sink", "devices", "icmr",
}
DEVICE_FIGURES = {
    "kn", "kp", "vtn", "vtp", "lambda_n", "lambda_p", "slope", "eta", "kn_pair", "ut",
    "kn_triode", "vov_diode", "va_pair", "cascode_gain", "va_n", "va_p",
}

# OUR OTA
# Device parameters measured by benches/device_params.spice on the schematic, at tt and 27 C for
# "devices" and at ss_cold (ss, 0 C, vdda = 3.0 V) for "icmr", where the input range is checked.
# Each number is the deck's printed figure of the same name, or the one named in its comment.
OURS = {
    "name": "caycol OTA",
    "vdd": 3.0,  # ss_cold supply, for the input range
    "vss": 0.0,
    "slew_rate": 8e6,  # inside, and at out with c_load
    "c_comp": 1.3e-12,
    "c_load": 2.3e-12,
    "gbw": 11.9e6,  # Gm near 97 uS with c_comp
    "degeneration": 2.0,
    "degeneration_range": [1.7, 2.5],
    "pair_ic": 2.0,  # lowest inversion coefficient of the pair, moderate inversion
    "mirror_gm_ratio": 1.2,  # excess noise factor at most 4
    "grid": 5e-6,  # every NMOS sink is a ratio of the 5 uA ibias diode
    "vic_max": 2.5,  # vref
    "vic_min": 2.5,
    "v_cascode": 0.139,  # cas_vdss, ss_cold
    "out_max": 2.5,  # dark level, reached by a second stage at the mirror's overdrive
    "saturation_margin": 0.1,
    "tail_overdrive": 0.266,  # bias_vov at ss_cold, since the tail mirrors the ibias diode
    "tail_extra": 1.22e-6,  # diode_id_ua, the degeneration diode's feed through the tail
    "mirror_extra": 3.75e-6,  # 15 trim units steered to tdp at code 16
    "cmrr_db": 95.0,  # the tail's term: 25 dB over the 70 dB floor, 10 dB under the others (OTA bench)
    "i_second": 37e-6,
    "a0_min_db": 70.0,
    "l_mirror": 1e-6,
    "l_second": 0.8e-6,
    "l_sink": 2e-6,
    "devices": {
        "kn": 89.5e-6,  # kn0_ua, source on vssa
        "kp": 26.4e-6,  # kp_ua
        "vtn": 0.935,  # pair_vth at pair_vsb = 1.48 V
        "vtp": 0.613,
        "slope": 1.20,  # pair_n = 1 + pair_eta
        "eta": 0.20,  # pair_eta
        "kn_pair": 120e-6,  # kp_4th_ua to kp_1_ua, saturated
        "ut": 0.025865,
        "kn_triode": 122.6e-6,  # deg_kp_ua, two 2.8/1 um halves
        "vov_diode": 0.439,  # diode_vov
        "va_pair": 4.30,  # pair_va in place, VDS 0.23 V
        "cascode_gain": 74.0,  # cas_gain
        "va_n": [[0.45e-6, 5.21], [0.5e-6, 6.21], [1e-6, 15.71], [2e-6, 32.03],
                 [4e-6, 63.86], [8e-6, 125.78]],  # nva_*, VDS 1.43 V
        "va_p": [[0.4e-6, 16.73], [0.8e-6, 63.10], [1e-6, 87.02], [2e-6, 168.9],
                 [4e-6, 260.6]],  # pva_*, VSD = VSG
    },
    "icmr": {
        "kn": 94.2e-6,
        "kp": 28.1e-6,
        "vtn": 0.992,  # pair_vth at pair_vsb = 1.42 V
        "vtp": 0.697,
        "ut": 0.023538,
    },
}


class SizingError(Exception):
    pass


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{name} is not a number: {value!r}")
    return float(value)


def need(mapping, key, where=""):
    if key not in mapping:
        raise SizingError(f"missing figure: {where}{key}")
    return number(mapping[key], where + key)


def positive(mapping, key, where=""):
    value = need(mapping, key, where)
    if value <= 0:
        raise SizingError(f"{where}{key} must be positive, not {value:g}")
    return value


def optional(mapping, key, default=None):
    return number(mapping[key], key) if key in mapping else default


def eng(value, unit, digits=3):
    if value == 0:
        return f"0 {unit}"
    prefixes = [(1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                (1e-12, "p")]
    for scale, prefix in prefixes:
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.{digits}g} {prefix}{unit}"
    return f"{value:.{digits}g} {unit}"


def microns(length):
    return f"{length * 1e6:.3g} um"


def round_up(value, grid):
    """The smallest grid value at or above `value`: 1, 2 or 5 times a power of ten for "1-2-5",
    else a whole multiple of the grid's unit."""
    if value <= 0:
        raise SizingError(f"no positive lower bound to round: {value:g}")
    if grid == "1-2-5":
        decade = 10.0 ** math.floor(math.log10(value))
        for step in (1, 2, 5, 10):
            if step * decade >= value * (1 - 1e-9):
                return step * decade
    unit = number(grid, "grid")
    if unit <= 0:
        raise SizingError(f"grid must be positive or \"1-2-5\", not {grid!r}")
    return math.ceil(value / unit * (1 - 1e-9)) * unit


def gm_over_id(ic, slope, ut):
    return 2 / (slope * ut * (1 + math.sqrt(1 + 4 * ic)))


def inversion(gm_id, slope, ut):
    ceiling = 1 / (slope * ut)
    if gm_id >= ceiling:
        raise SizingError(f"gm/Id of {gm_id:.3g} /V is at or above the weak-inversion limit "
                          f"{ceiling:.3g} /V")
    root = 2 / (slope * ut * gm_id) - 1
    return (root * root - 1) / 4


def table_points(table, name):
    """Length and Early voltage pairs, sorted by length; the voltage must rise with length."""
    if not isinstance(table, (list, tuple)) or len(table) < 2:
        raise SizingError(f"{name} needs at least two [length, Early voltage] points")
    points = []
    for point in table:
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise SizingError(f"{name} holds {point!r}, not a [length, Early voltage] pair")
        points.append((number(point[0], name), number(point[1], name)))
    points.sort()
    if any(y1 <= y0 or x1 <= x0 for (x0, y0), (x1, y1) in zip(points, points[1:])):
        raise SizingError(f"{name} must rise with length")
    return points


def interpolate(table, length, name):
    points = table_points(table, name)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= length <= x1:
            return y0 + (y1 - y0) * (length - x0) / (x1 - x0)
    raise SizingError(f"{name} covers {microns(points[0][0])} to {microns(points[-1][0])}, "
                      f"not {microns(length)}")


def solve_length(table, voltage, name):
    points = table_points(table, name)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 <= voltage <= y1:
            return x0 + (x1 - x0) * (voltage - y0) / (y1 - y0)
    return None


def check_names(spec):
    if not isinstance(spec, dict):
        raise SizingError("the specification is not a table of figures")
    unknown = sorted(set(spec) - FIGURES)
    for group in ("devices", "icmr"):
        if not isinstance(spec.get(group, {}), dict):
            raise SizingError(f"{group} is not a table of figures")
        unknown += sorted(f"{group}.{key}" for key in set(spec.get(group, {})) - DEVICE_FIGURES)
    if unknown:
        raise SizingError(f"unknown figure: {', '.join(unknown)}")


class Devices:
    """Device figures; the icmr corner's own figures replace the typical ones."""

    def __init__(self, spec, corner=None):
        self.where = "devices."
        self.values = dict(spec.get("devices", {}))
        if corner:
            self.values.update(spec.get(corner, {}))

    def __getitem__(self, key):
        return positive(self.values, key, self.where)

    def __contains__(self, key):
        return key in self.values

    def ro(self, kind, current, length=None):
        if f"lambda_{kind}" in self.values:
            return 1 / (self[f"lambda_{kind}"] * current)
        if length is None:
            raise SizingError(f"missing figure: {self.where}lambda_{kind}")
        return interpolate(self.table(f"va_{kind}"), length, f"va_{kind}") / current

    def table(self, key):
        if key not in self.values:
            raise SizingError(f"missing figure: {self.where}{key}")
        return self.values[key]


class Sizing:
    def __init__(self, spec, report=print):
        check_names(spec)
        self.spec = spec
        self.report = report
        self.typical = Devices(spec)
        self.corner = Devices(spec, "icmr")
        self.miller = "c_comp" in spec
        self.margin = optional(spec, "saturation_margin", 0.0)
        self.values = {}

    def line(self, step, equation, value):
        self.report(f"step {step}  {equation:<46} {value}")

    def check(self, name, value, passed, limit):
        self.report(f"check   {name:<46} {value} ({limit})")
        if not passed:
            raise SizingError(f"{name} misses its limit: {value} against {limit}")

    # COMMON FIGURES

    def gm_target(self):
        gbw = positive(self.spec, "gbw")
        return 2 * math.pi * gbw * positive(self.spec, "c_comp")

    def degeneration(self):
        factor = optional(self.spec, "degeneration", 1.0)
        if factor < 1:
            raise SizingError(f"degeneration factor {factor:g} is below 1")
        return factor

    def mirror_overdrive(self):
        spec, corner = self.spec, self.corner
        vsg3 = (need(spec, "vdd") - need(spec, "vic_max") + corner["vtn"]
                - optional(spec, "v_cascode", 0.0) - self.margin)
        overdrive = vsg3 - corner["vtp"]
        bound = "VIC(max)"
        if "out_max" in spec:
            swing = need(spec, "vdd") - need(spec, "out_max") - self.margin
            if swing < overdrive:
                overdrive, bound = swing, "second-stage swing"
        if overdrive <= 0:
            raise SizingError(f"negative overdrive: {bound} leaves the mirror "
                              f"{overdrive * 1e3:.0f} mV of overdrive")
        return overdrive, bound

    def degeneration_drop(self, gm1, current):
        """Rs from the degeneration factor, and the triode drop VDS6 that carries `current` through
        it at the diode's overdrive Vov8."""
        factor = self.degeneration()
        rs = (factor - 1) / ((1 + self.typical["eta"]) * gm1)
        vov = self.typical["vov_diode"]
        drop = rs * current
        vds = (vov + drop) - math.sqrt((vov + drop) ** 2 - 2 * drop * vov)
        return rs, vds, vov

    # STEPS

    def tail_current(self):
        spec = self.spec
        slew = positive(spec, "slew_rate")
        if self.miller:
            charged = positive(spec, "c_comp")
        else:
            charged = positive(spec, "c_load")
        lower = {"slew rate": slew * charged}
        upper = {}

        if not self.miller and "f3db" in spec:
            rout = 1 / (2 * math.pi * positive(spec, "f3db") * positive(spec, "c_load"))
            lambdas = self.typical["lambda_n"] + self.typical["lambda_p"]
            lower["output resistance"] = 2 / (lambdas * rout)
        if self.miller:
            gm = self.gm_target()
            ceiling = gm_over_id(positive(spec, "pair_ic"), self.typical["slope"],
                                 self.typical["ut"])
            lower["GBW"] = 2 * self.degeneration() * gm / ceiling
            if "mirror_gm_ratio" in spec:
                overdrive, _ = self.mirror_overdrive()
                scale = math.sqrt(self.corner["kp"] / self.typical["kp"])
                mirror = positive(spec, "mirror_gm_ratio") * gm * overdrive / 2 * scale
                upper["noise"] = 2 * (mirror - optional(spec, "mirror_extra", 0.0))
        if "power" in spec:
            supply = need(spec, "vdd") - need(spec, "vss")
            upper["power"] = positive(spec, "power") / supply

        floor_name = max(lower, key=lower.get)
        current = round_up(lower[floor_name], spec.get("grid", "1-2-5"))
        for name, limit in upper.items():
            if current > limit * (1 + 1e-9):
                raise SizingError(f"tail current {eng(current, 'A')} from the {floor_name} bound "
                                  f"({eng(lower[floor_name], 'A')}) exceeds the {name} bound "
                                  f"{eng(limit, 'A')}")
        self.values.update(i_ss=current, i_side=current / 2, lower=lower, upper=upper)
        window = ", ".join(f"{name} {eng(value, 'A')}" for name, value in lower.items())
        if upper:
            window += "; at most " + ", ".join(f"{name} {eng(value, 'A')}"
                                               for name, value in upper.items())
        self.line(1, "E1 slew rate, smallest grid value in window", f"I_SS = {eng(current, 'A')} "
                  f"(at least {window})")

    def pair(self):
        spec, devices = self.spec, self.typical
        side = self.values["i_side"]
        if self.miller:
            gm = self.gm_target()
            gm1 = self.degeneration() * gm
            gm_id = gm1 / side
            slope, ut = devices["slope"], devices["ut"]
            ic = inversion(gm_id, slope, ut)
            ratio = side / (2 * slope * devices["kn_pair"] * ut * ut * ic)
            self.values.update(gm=gm, gm1=gm1, pair_ic=ic, pair_wl=ratio)
            self.line(2, "O2 gm/Id in moderate inversion", f"W/L1 = {ratio:.3g} "
                      f"(gm1 {eng(gm1, 'S')}, gm/Id {gm_id:.3g} /V, IC {ic:.3g})")
            return
        gain = positive(spec, "gain")
        gm1 = gain * (devices["lambda_n"] + devices["lambda_p"]) * side
        ratio = gm1 * gm1 / (2 * devices["kn"] * side)
        self.values.update(gm=gm1, gm1=gm1, pair_wl=ratio)
        self.line(2, "E4 gain gm1/(gds2 + gds4), square law", f"W/L1 = {ratio:.3g} "
                  f"(gm1 {eng(gm1, 'S')})")

    def mirror(self):
        current = self.values["i_side"] + optional(self.spec, "mirror_extra", 0.0)
        overdrive, bound = self.mirror_overdrive()
        ratio = 2 * current / (self.corner["kp"] * overdrive * overdrive)
        self.values.update(i_mirror=current, mirror_wl=ratio)
        self.line(3, "E2 VIC(max) = VDD - VSG3 + VTN1 - VDS,cas", f"W/L3 = {ratio:.3g} "
                  f"(Vov3 {overdrive:.3f} V from {bound}, I3 {eng(current, 'A')})")

    def pair_gate_source(self):
        devices = self.corner
        if self.miller:
            ic = self.values["pair_ic"]
            overdrive = 2 * self.typical["slope"] * devices["ut"] * math.log(
                math.exp(math.sqrt(ic)) - 1)
        else:
            side, ratio = self.values["i_side"], self.values["pair_wl"]
            overdrive = math.sqrt(2 * side / (devices["kn"] * ratio))
        return devices["vtn"] + overdrive

    def tail(self):
        spec = self.spec
        current = self.values["i_ss"] + optional(spec, "tail_extra", 0.0)
        vgs1 = self.pair_gate_source()
        drop = 0.0
        if self.degeneration() > 1:
            _, drop, _ = self.degeneration_drop(self.values["gm1"], self.values["i_side"])
        headroom = need(spec, "vic_min") - need(spec, "vss") - vgs1 - drop - self.margin
        if headroom <= 0:
            raise SizingError(f"VIC(min) leaves the tail no drain-source voltage: "
                              f"{headroom * 1e3:.0f} mV after VGS1 = {vgs1:.3f} V")
        saturation = min(headroom, optional(spec, "tail_overdrive", headroom))
        ratio = 2 * current / (self.corner["kn"] * saturation * saturation)
        self.values.update(i_tail=current, tail_wl=ratio, tail_vdsat=saturation)
        self.line(4, "E3 VIC(min) = VSS + VDS5(sat) + VGS1", f"W/L5 = {ratio:.3g} "
                  f"(VDS5(sat) {saturation:.4f} V of {headroom:.3f} V, I5 {eng(current, 'A')})")

    def output_resistance(self):
        devices = self.typical
        side = self.values["i_side"]
        if "va_pair" in devices:
            pair = devices["va_pair"] / side
        else:
            pair = devices.ro("n", side)
        pair *= self.degeneration() * optional(devices.values, "cascode_gain", 1.0)
        load = devices.ro("p", self.values["i_mirror"], optional(self.spec, "l_mirror"))
        return pair * load / (pair + load)

    def common_mode(self):
        devices = self.typical
        gm_in = self.values["gm"]
        gm3 = math.sqrt(2 * devices["kp"] * self.values["mirror_wl"] * self.values["i_mirror"])
        rout = self.output_resistance()
        per_ohm = 2 * gm_in * gm3 * rout
        current = self.values["i_tail"]
        self.values.update(gm3=gm3, rout=rout)
        equation = "CMRR = 2 gm1 gm3 (ro2 || ro4) rds5"
        if "cmrr_db" not in self.spec:
            length = optional(self.spec, "l_tail")
            rds5 = devices.ro("n", current, length)
            cmrr = 20 * math.log10(per_ohm * rds5)
            self.values.update(rds5=rds5, cmrr_db=cmrr)
            at = f" at L5 {microns(length)}" if length else ""
            self.line(5, equation, f"CMRR = {cmrr:.1f} dB (rds5 {eng(rds5, 'Ohm')}{at})")
            return
        rds5 = 10 ** (need(self.spec, "cmrr_db") / 20) / per_ohm
        self.values.update(rds5=rds5)
        if "va_n" not in devices:
            lambda5 = 1 / (rds5 * current)
            self.line(5, equation, f"rds5 = {eng(rds5, 'Ohm')} (lambda5 {lambda5:.3g} /V)")
            return
        table = devices.table("va_n")
        length = solve_length(table, rds5 * current, "va_n")
        if length is None:
            points = table_points(table, "va_n")
            shortest, longest = points[0], points[-1]
            reach = [20 * math.log10(per_ohm * va / current) for _, va in (shortest, longest)]
            raise SizingError(f"CMRR of {self.spec['cmrr_db']:g} dB needs rds5 = "
                              f"{eng(rds5, 'Ohm')}, an Early voltage of {rds5 * current:.3g} V at "
                              f"{eng(current, 'A')}, outside the tail lengths "
                              f"{microns(shortest[0])} to {microns(longest[0])}, which give "
                              f"{reach[0]:.1f} to {reach[1]:.1f} dB")
        width = self.values["tail_wl"] * length
        self.values.update(tail_length=length, tail_width=width)
        self.line(5, equation, f"L5 = {microns(length)} (rds5 {eng(rds5, 'Ohm')}, "
                  f"W5 {microns(width)})")

    def degeneration_device(self):
        factor = self.degeneration()
        if factor == 1:
            self.line(6, "O1 Gm = gm1/(1 + (1 + eta) gm1 Rs)", "none (no degeneration)")
            return
        span = self.spec.get("degeneration_range", [factor, factor])
        if not isinstance(span, (list, tuple)) or len(span) != 2:
            raise SizingError(f"degeneration_range must be [low, high], not {span!r}")
        low, high = (number(value, "degeneration_range") for value in span)
        if not low <= factor <= high:
            raise SizingError(f"degeneration factor {factor:g} lies outside {low:g} to {high:g}")
        rs, vds, vov = self.degeneration_drop(self.values["gm1"], self.values["i_side"])
        if vds > TRIODE_SHARE * vov:
            raise SizingError(f"VDS6 of {vds * 1e3:.0f} mV is above a third of Vov8 "
                              f"({vov * 1e3:.0f} mV), so M6 leaves triode")
        ratio = 1 / (rs * self.typical["kn_triode"] * (vov - vds))
        self.values.update(rs=rs, triode_vds=vds, triode_wl=ratio)
        self.line(6, "O1 Gm = gm1/(1 + (1 + eta) gm1 Rs)", f"W/L6 = {ratio:.3g} "
                  f"(Rs {eng(rs, 'Ohm')}, VDS6 {vds * 1e3:.0f} mV at Vov8 {vov:.3f} V)")

    # CHECKS

    def checks(self):
        spec, values = self.spec, self.values
        if self.miller and "mirror_gm_ratio" in spec:
            ratio = values["gm3"] / values["gm"]
            limit = positive(spec, "mirror_gm_ratio")
            self.check("mirror noise gm3/Gm", f"{ratio:.2f}", ratio <= limit, f"at most {limit:g}")
        if self.miller and "i_second" in spec:
            current = positive(spec, "i_second")
            slew = current / (positive(spec, "c_load") + positive(spec, "c_comp"))
            limit = positive(spec, "slew_rate")
            self.check("output slew I2/(C_L + Cc)", f"{slew / 1e6:.1f} V/us", slew >= limit,
                       f"at least {limit / 1e6:g} V/us")
        if "a0_min_db" in spec:
            gain = values["gm"] * values["rout"]
            if "i_second" in spec:
                # the second stage copies the mirror's overdrive
                current = positive(spec, "i_second")
                mirror = self.typical["kp"] * values["mirror_wl"]
                gm9 = 2 * current / math.sqrt(2 * values["i_mirror"] / mirror)
                r9 = self.typical.ro("p", current, optional(spec, "l_second"))
                r10 = self.typical.ro("n", current, optional(spec, "l_sink"))
                gain *= gm9 * r9 * r10 / (r9 + r10)
            a0 = 20 * math.log10(gain)
            limit = need(spec, "a0_min_db")
            self.check("open-loop gain A0", f"{a0:.1f} dB", a0 >= limit, f"at least {limit:g} dB")

    def run(self):
        name = self.spec.get("name", "unnamed")
        self.report(f"sizing {name}")
        self.tail_current()
        self.pair()
        self.mirror()
        self.tail()
        self.common_mode()
        self.degeneration_device()
        self.checks()
        return self.values


def size(spec, report=print):
    return Sizing(spec, report).run()


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not TOML: {error}") from error


def override(spec, item):
    name, separator, text = item.partition("=")
    if not separator:
        raise SizingError(f"--set needs NAME=VALUE, not {item!r}")
    value = None
    if text.strip():
        try:
            value = float(text)
        except ValueError as error:
            raise SizingError(f"--set {name}: {text!r} is not a number") from error
    target = spec
    *groups, key = name.strip().split(".")
    for group in groups:
        target = target.setdefault(group, {})
    if value is None:
        target.pop(key, None)
    else:
        target[key] = value


def main(argv=None):
    parser = argparse.ArgumentParser(description="first-stage sizing of the OTA, step by step")
    parser.add_argument("spec", nargs="?", help="TOML specification (default: our OTA)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace one figure (cmrr_db=85, icmr.vtp=0.7), or drop it (cmrr_db=)")
    args = parser.parse_args(argv)
    try:
        spec = load(args.spec) if args.spec else copy.deepcopy(OURS)
        for item in args.set:
            override(spec, item)
        size(spec)
    except SizingError as error:
        print(f"ota_sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
