# ------------------------------------------------------------------------------
# thermal.py          ln(t_leak) against temperature from the thermal bench
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

TEMPERATURES = (-40, -20, 0, 25, 50, 75, 100, 125)
CALIBRATION = (25, 75)
SENSES = ("n", "p")

# crossings reported by the study, as series name and level
CROSSINGS = tuple(
    [(f"share_{sense}_s{k}", 0.5) for sense in SENSES for k in (1, 2, 3)]
    + [(f"rleak_n_s{k}", 2.0) for k in (1, 2, 3)]
)

NUMBER = r"[-+0-9.eE]+"
FIGURE = re.compile(
    r"^(\w+)_at_(m?\d+) *= *(\S+)(?: targ= *" + NUMBER + r" trig= *" + NUMBER + r")?\s*$")
STALL = re.compile(r"^(\w+)_at_(m?\d+) stall: (.+)$")
ANY = re.compile(r"^\w+_at_m?\d+\b")


def temperature(label):
    value = -int(label[1:]) if label.startswith("m") else int(label)
    if value not in TEMPERATURES:
        raise ValueError(f"temperature {label} is not one of the sweep")
    return value


def label(value):
    return f"m{-value}" if value < 0 else str(value)


def parse(text):
    """Figures and stalls of a thermal run, by name and temperature."""
    figures = {}
    stalls = {}
    for line in text.splitlines():
        if not ANY.match(line):
            continue
        stall = STALL.match(line)
        match = FIGURE.match(line)
        if stall:
            name, at, cause = stall.groups()
            stalls.setdefault(name, {})[temperature(at)] = cause
        elif match:
            name, at, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise ValueError(f"garbled figure: {line}") from None
            if not np.isfinite(number):
                raise ValueError(f"garbled figure: {line}")
            series = figures.setdefault(name, {})
            if temperature(at) in series:
                raise ValueError(f"{name} at {at} is printed twice")
            series[temperature(at)] = number
        else:
            raise ValueError(f"garbled line: {line}")
    for name, points in stalls.items():
        both = set(points) & set(figures.get(name, {}))
        if both:
            raise ValueError(f"{name} is both a figure and a stall at {sorted(both)}")
    return figures, stalls


def line_fit(points):
    """Least-squares slope (per K) and r2 of ln(t) against T."""
    if len(points) < 3:
        raise ValueError("a fit needs three points at least")
    temperatures = np.array(sorted(points), dtype=float)
    times = np.array([points[key] for key in sorted(points)], dtype=float)
    if np.any(times <= 0.0):
        raise ValueError("a t_leak that is not positive has no logarithm")
    logs = np.log(times)
    slope, intercept = np.polyfit(temperatures, logs, 1)
    residual = logs - (slope * temperatures + intercept)
    spread = logs - logs.mean()
    r2 = 1.0 - np.dot(residual, residual) / np.dot(spread, spread)
    return float(slope), float(r2)


def two_point_slope(points, first, second):
    """Slope of ln(t) between two of the points."""
    for key in (first, second):
        if key not in points:
            raise ValueError(f"no point at {key} C")
        if points[key] <= 0.0:
            raise ValueError(f"t_leak at {key} C is not positive")
    return float((np.log(points[second]) - np.log(points[first])) / (second - first))


def calibration_errors(points, low=CALIBRATION[0], high=CALIBRATION[1]):
    """Temperature read from the line through two points, less the true one."""
    slope = two_point_slope(points, low, high)
    errors = {}
    for key in sorted(points):
        if key in (low, high):
            continue
        estimate = low + (np.log(points[key]) - np.log(points[low])) / slope
        errors[key] = float(estimate - key)
    return errors


def crossings(points, level):
    """Temperatures where the series passes the level, by linear interpolation."""
    keys = sorted(points)
    found = []
    for left, right in zip(keys, keys[1:]):
        low, high = points[left] - level, points[right] - level
        if low == 0.0:
            found.append(float(left))
        elif low * high < 0.0:
            found.append(float(left + (right - left) * low / (low - high)))
    if keys and points[keys[-1]] == level:
        found.append(float(keys[-1]))
    return found


def report(text):
    """Figure lines of the fit, the gmin share, calibration and crossings."""
    figures, stalls = parse(text)
    lines = []

    # A share that is not positive comes from a DUT current at or below the
    # numerical floor, so the largest share is not known and none is printed.
    shares = []
    complete = True
    for sense in SENSES:
        name = f"gmin_pct_{sense}"
        for key in TEMPERATURES:
            value = figures.get(name, {}).get(key)
            if value is None:
                complete = False
                lines.append(f"* gmin_share_pct: no {name} at {key} C")
            elif value <= 0.0:
                complete = False
                lines.append(f"* gmin_share_pct: {name} at {key} C is {value:.4g}, the DUT current is not positive")
            else:
                shares.append(value)
    if complete:
        lines.append(f"gmin_share_pct = {max(shares):.6g}")

    for sense in SENSES:
        name = f"tleak_{sense}"
        points = figures.get(name, {})
        missing = [key for key in TEMPERATURES if key not in points]
        for key in missing:
            cause = stalls.get(name, {}).get(key, "no figure and no stall line")
            lines.append(f"* ln_tleak_slope_{sense}: {sense} sense at {key} C, {cause}")
        if not missing:
            slope, r2 = line_fit(points)
            ends = two_point_slope(points, TEMPERATURES[0], TEMPERATURES[-1])
            lines.append(f"ln_tleak_slope_{sense} = {slope:.6g}")
            lines.append(f"ln_tleak_r2_{sense} = {r2:.6g}")
            lines.append(f"ln_tleak_slope2_{sense} = {ends:.6g}")
        if all(key in points for key in CALIBRATION):
            errors = calibration_errors(points)
            for key, error in errors.items():
                lines.append(f"cal_err_{sense}_at_{label(key)} = {error:.4g}")
            if errors:
                worst = max(errors.values(), key=abs)
                lines.append(f"cal_err_{sense}_worst = {worst:.4g}")

    # The study reads its crossings on true DC points only. A point taken
    # from ngspice's transient fallback carries currents near the floor.
    fallback = figures.get("op_from_tran", {})
    if len(fallback) != len(TEMPERATURES):
        raise ValueError("op_from_tran is not printed at every temperature")
    solved = [key for key in TEMPERATURES if fallback[key] == 0.0]
    if len(solved) < len(TEMPERATURES):
        lines.append(f"* crossings read from {solved[0] if solved else 'no'} C up, "
                     f"the other points are transient fallbacks")
    for name, level in CROSSINGS:
        series = figures.get(name, {})
        if len(series) != len(TEMPERATURES):
            lines.append(f"* {name}: {len(series)} of {len(TEMPERATURES)} points, no crossing read")
            continue
        points = {key: series[key] for key in solved}
        if len(points) < 2:
            lines.append(f"* {name}: fewer than two DC points, no crossing read")
            continue
        found = crossings(points, level)
        if found:
            for index, value in enumerate(found, start=1):
                lines.append(f"{name}_crosses_{str(level).replace('.', 'p')}_{index} = {value:.4g}")
        else:
            side = "above" if points[solved[0]] > level else "below"
            lines.append(f"* {name} stays {side} {level} from {solved[0]} C to {solved[-1]} C")
    return lines


def main(arguments):
    if len(arguments) > 1:
        raise SystemExit("usage: thermal.py [RUN_LOG]")
    if arguments:
        path = Path(arguments[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("thermal.py: SIGNOFF_DIR is not set and no log is given")
        path = Path(folder) / "run.log"
    if not path.is_file():
        raise SystemExit(f"thermal.py: {path} not found")
    try:
        lines = report(path.read_text())
    except ValueError as error:
        raise SystemExit(f"thermal.py: {path}: {error}") from None
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
