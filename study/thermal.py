# ------------------------------------------------------------------------------
# thermal.py          ln(t_leak) against temperature from the thermal bench
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

TEMPERATURES = (-40, -20, 0, 25, 50, 75, 100, 125)
SENSES       = ("n", "p")
STACKS       = ("s1", "s2", "s3")
HELD         = ("rleak", "share", "rdut")
SHARE_STACK  = "s2"
KELVIN       = 273.15

LINE_POINTS      = (25, 75)
QUADRATIC_POINTS = (25, 75, 125)

# crossings reported by the study, as series name and level
CROSSINGS = tuple(
    [(f"share_{sense}_s{k}", 0.5) for sense in SENSES for k in (1, 2, 3)]
    + [(f"rleak_n_s{k}", 2.0) for k in (1, 2, 3)]
)

NUMBER = r"[-+0-9.eE]+"
FIGURE = re.compile(
    r"^(\w+)_at_(m?\d+) *= *(\S+)(?: targ= *" + NUMBER + r" trig= *" + NUMBER + r")?\s*$")
STALL  = re.compile(r"^(\w+)_at_(m?\d+) +stall: +(.*\S)\s*$")
NO_DC  = re.compile(r"^(\w+)_at_(m?\d+) +no DC value: +(.*\S)\s*$")
ANY    = re.compile(r"^\w+_at_m?\d+\b")
KINDS  = ("figure", "stall", "no-DC line")


# ------------------------------------------------------------------------------
# log
# ------------------------------------------------------------------------------

def temperature(label):
    value = -int(label[1:]) if label.startswith("m") else int(label)
    if value not in TEMPERATURES:
        raise ValueError(f"temperature {label} is not one of the sweep")
    return value


def label(value):
    return f"m{-value}" if value < 0 else str(value)


def parse(text):
    """Figures, stall causes and no-DC causes of a run, by name and temperature."""
    figures = {}
    stalls = {}
    no_dc = {}
    kinds = {}
    for line in text.splitlines():
        if not ANY.match(line):
            continue
        if match := FIGURE.match(line):
            name, at, value = match.groups()
            try:
                entry = float(value)
            except ValueError:
                raise ValueError(f"garbled figure: {line}") from None
            if not np.isfinite(entry):
                raise ValueError(f"garbled figure: {line}")
            kind, store = "figure", figures
        elif match := STALL.match(line):
            name, at, entry = match.groups()
            kind, store = "stall", stalls
        elif match := NO_DC.match(line):
            name, at, entry = match.groups()
            kind, store = "no-DC line", no_dc
        else:
            raise ValueError(f"garbled line: {line}")

        key = temperature(at)
        earlier = kinds.get((name, key))
        if earlier == kind:
            raise ValueError(f"{name} at {at} is printed twice")
        if earlier:
            first, second = sorted((earlier, kind), key=KINDS.index)
            raise ValueError(f"{name} at {at} is both a {first} and a {second}")
        kinds[(name, key)] = kind
        store.setdefault(name, {})[key] = entry
    return figures, stalls, no_dc


def dc_points(figures):
    """Temperatures of the DC held-output points, by sense and stack."""
    table = {}
    for sense in SENSES:
        for stack in STACKS:
            tag = f"{sense}_{stack}"
            flags = figures.get(f"dc_{tag}", {})
            solved = []
            for key in TEMPERATURES:
                if key not in flags:
                    raise ValueError(f"dc_{tag} is not printed at {key} C")
                if flags[key] not in (0.0, 1.0):
                    raise ValueError(f"dc_{tag} at {key} C is {flags[key]:g}, not 0 or 1")
                if flags[key] == 1.0:
                    if key not in figures.get(f"rleak_{tag}", {}):
                        raise ValueError(f"dc_{tag} is 1 at {key} C but rleak_{tag} has no figure there")
                    solved.append(key)
                    continue
                for series in HELD:
                    if key in figures.get(f"{series}_{tag}", {}):
                        raise ValueError(f"dc_{tag} is 0 at {key} C but {series}_{tag} is printed as a number")
            table[tag] = solved
    return table


def stall_cause(name, key, stalls):
    return stalls.get(name, {}).get(key, "no figure and no stall line")


def absence(name, key, stalls, no_dc):
    if key in no_dc.get(name, {}):
        return f"{name} has no DC value ({no_dc[name][key]})"
    if key in stalls.get(name, {}):
        return f"{name} stalls ({stalls[name][key]})"
    return f"{name} is not printed"


# ------------------------------------------------------------------------------
# monotonic range
# ------------------------------------------------------------------------------

def rising_range(points):
    """Temperatures from the warmest down over which t_leak rises strictly as
    the temperature falls, and the first one past them (None at the coldest)."""
    inside = []
    for key in reversed(TEMPERATURES):
        if key not in points or (inside and points[key] <= points[inside[-1]]):
            return sorted(inside), key
        inside.append(key)
    return sorted(inside), None


def range_end(name, points, stop, stalls):
    if stop is None:
        return "the coldest sweep point is reached"
    if stop not in points:
        return f"there is no t_leak at {stop} C ({stall_cause(name, stop, stalls)})"
    warmer = TEMPERATURES[TEMPERATURES.index(stop) + 1]
    return (f"t_leak at {stop} C ({points[stop]:.6g} s) is not above "
            f"the value at {warmer} C ({points[warmer]:.6g} s)")


def span(inside):
    return f"{inside[0]} C to {inside[-1]} C"


# ------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------

def logarithms(points, keys):
    for key in keys:
        if key not in points:
            raise ValueError(f"no t_leak at {key} C")
        if points[key] <= 0.0:
            raise ValueError(f"t_leak at {key} C is not positive")
    return [math.log(points[key]) for key in keys]


def line_fit(points):
    """Least-squares slope (per K) and r2 of ln(t) against T."""
    if len(points) < 3:
        raise ValueError("a fit needs three points at least")
    temperatures = np.array(sorted(points), dtype=float)
    logs = np.array(logarithms(points, sorted(points)))
    slope, intercept = np.polyfit(temperatures, logs, 1)
    residual = logs - (slope * temperatures + intercept)
    spread = logs - logs.mean()
    r2 = 1.0 - np.dot(residual, residual) / np.dot(spread, spread)
    return float(slope), float(r2)


def two_point_slope(points, first, second):
    """Slope of ln(t) between two of the points."""
    low, high = logarithms(points, (first, second))
    return float((high - low) / (second - first))


# ------------------------------------------------------------------------------
# calibration
# ------------------------------------------------------------------------------

def celsius(inverse):
    return None if inverse <= 0.0 else 1.0 / inverse - KELVIN


def branch_root(c, b, d, sign):
    """Root of c x^2 + b x + d = 0 where 2 c x + b has the given sign."""
    if c == 0.0:
        return -d / b
    discriminant = b * b - 4.0 * c * d
    if discriminant < 0.0:
        return None
    if discriminant == 0.0:
        return -b / (2.0 * c)

    # The slope at a root is +-sqrt(D). When the wanted root is the small one
    # it is taken from the product of the roots, as the plain formula cancels
    # to noise for a nearly straight curve.
    root = math.sqrt(discriminant)
    if sign * b < 0.0:
        return (-b + sign * root) / (2.0 * c)
    return 2.0 * d / (-b - sign * root)


def line_in_t(points):
    """Reader of temperature (C) from t_leak, ln t = a + b T through 25 C and 75 C."""
    low, high = LINE_POINTS
    slope = two_point_slope(points, low, high)
    if slope == 0.0:
        raise ValueError(f"t_leak is the same at {low} C and {high} C")
    base = math.log(points[low])
    return lambda time: low + (math.log(time) - base) / slope


def line_in_inverse_t(points):
    """Reader of temperature (C) from t_leak, ln t = a + b/T through 25 C and 75 C."""
    logs = logarithms(points, LINE_POINTS)
    inverse = [1.0 / (key + KELVIN) for key in LINE_POINTS]
    slope = (logs[1] - logs[0]) / (inverse[1] - inverse[0])
    if slope == 0.0:
        raise ValueError(f"t_leak is the same at {LINE_POINTS[0]} C and {LINE_POINTS[1]} C")
    return lambda time: celsius(inverse[0] + (math.log(time) - logs[0]) / slope)


def quadratic_in_inverse_t(points):
    """Reader of temperature (C) from t_leak, ln t = a + b u + c u^2 with u = 1/T,
    through 25 C, 75 C and 125 C."""
    logs = logarithms(points, QUADRATIC_POINTS)
    inverse = [1.0 / (key + KELVIN) for key in QUADRATIC_POINTS]

    # Solve in u shifted to the 75 C point and scaled by the 25 C to 75 C
    # step, because u^2 near 1e-5 leaves the plain system badly conditioned.
    centre = inverse[1]
    step = inverse[0] - inverse[1]
    scaled = [(value - centre) / step for value in inverse]
    a, b, c = np.linalg.solve(np.array([[1.0, x, x * x] for x in scaled]), np.array(logs))

    slopes = [2.0 * c * x + b for x in scaled]
    if not (all(value > 0.0 for value in slopes) or all(value < 0.0 for value in slopes)):
        raise ValueError("the quadratic through 25 C, 75 C and 125 C turns between its points")
    sign = 1.0 if slopes[0] > 0.0 else -1.0

    def reader(time):
        root = branch_root(float(c), float(b), float(a) - math.log(time), sign)
        return None if root is None else celsius(centre + step * root)
    return reader


CALIBRATIONS = {
    "t":    (line_in_t,              LINE_POINTS),
    "inv":  (line_in_inverse_t,      LINE_POINTS),
    "quad": (quadratic_in_inverse_t, QUADRATIC_POINTS),
}


def calibration_errors(points, kind):
    """Estimated less true temperature at every point off the calibration,
    and the points that have no estimate."""
    fit, keys = CALIBRATIONS[kind]
    reader = fit(points)
    errors = {}
    unread = []
    for key in sorted(points):
        if key in keys:
            continue
        if points[key] <= 0.0:
            raise ValueError(f"t_leak at {key} C is not positive")
        estimate = reader(points[key])
        if estimate is None:
            unread.append(key)
        else:
            errors[key] = float(estimate - key)
    return errors, unread


def worst(values):
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def crossing_spans(points, level):
    """Crossings of the level, each with the two points it lies between."""
    keys = sorted(points)
    found = []
    for left, right in zip(keys, keys[1:]):
        low, high = points[left] - level, points[right] - level
        if low == 0.0:
            found.append((float(left), left, left))
        elif low * high < 0.0:
            found.append((float(left + (right - left) * low / (low - high)), left, right))
    if keys and points[keys[-1]] == level:
        found.append((float(keys[-1]), keys[-1], keys[-1]))
    return found


def crossings(points, level):
    """Temperatures where the series passes the level, by linear interpolation."""
    return [value for value, _, _ in crossing_spans(points, level)]


def listing(keys):
    return ", ".join(str(key) for key in keys) + " C"


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

def share_lines(figures, stalls, no_dc, table):
    lines = []
    shares = []
    complete = True
    for sense in SENSES:
        dc_name = f"gmin_pct_{sense}"
        tleak_name = f"gmin_tleak_pct_{sense}"
        held_name = f"rleak_{sense}_{SHARE_STACK}"
        from_tleak = []
        for key in TEMPERATURES:
            # A point with neither a DC value nor a t_leak feeds no figure, so
            # it is named here and does not withhold the largest share.
            held = key in table[f"{sense}_{SHARE_STACK}"]
            timed = key in figures.get(f"tleak_{sense}", {})
            if not (held or timed):
                lines.append(f"* gmin_share_pct: {sense} sense at {key} C enters no figure, "
                             f"{absence(held_name, key, stalls, no_dc)} and "
                             f"{absence(f'tleak_{sense}', key, stalls, no_dc)}")
                continue

            if key in figures.get(dc_name, {}):
                value, source = figures[dc_name][key], "DC point"
            elif key in figures.get(tleak_name, {}):
                value, source = figures[tleak_name][key], "t_leak run"
                from_tleak.append(key)
            else:
                complete = False
                lines.append(f"* gmin_share_pct: {sense} sense at {key} C has no share, "
                             f"{absence(dc_name, key, stalls, no_dc)} and "
                             f"{absence(tleak_name, key, stalls, no_dc)}")
                continue

            # A share that is not positive comes from a DUT current at or
            # below the numerical floor, so the largest share is not known.
            if value <= 0.0:
                complete = False
                lines.append(f"* gmin_share_pct: {sense} sense at {key} C has a share of {value:.4g} "
                             f"from the {source}, the DUT current is not positive")
            else:
                shares.append(value)
        if from_tleak:
            lines.append(f"* gmin_share_pct: {sense} sense shares from t_leak at {listing(from_tleak)}")
        else:
            lines.append(f"* gmin_share_pct: {sense} sense shares from DC points only")
    if complete and shares:
        lines.insert(0, f"gmin_share_pct = {max(shares):.6g}")
    elif complete:
        lines.append("* gmin_share_pct: no point enters a figure")
    return lines


def range_lines(figures, stalls, ranges):
    lines = []
    for sense in SENSES:
        name = f"tleak_{sense}"
        inside, stop = ranges[sense]
        reason = range_end(name, figures.get(name, {}), stop, stalls)
        if not inside:
            lines.append(f"* tleak_rise_{sense}: no range, {reason}")
        elif len(inside) < 2:
            lines.append(f"* tleak_rise_{sense}: no range, it holds {inside[0]} C alone and {reason}")
        else:
            lines.append(f"tleak_rise_low_{sense} = {inside[0]}")
            lines.append(f"tleak_rise_high_{sense} = {inside[-1]}")
            lines.append(f"* tleak_rise_{sense}: ends at {inside[0]} C, {reason}")
    return lines


def slope_lines(figures, stalls, ranges):
    lines = []
    for sense in SENSES:
        name = f"tleak_{sense}"
        points = figures.get(name, {})

        # whole sweep
        missing = [key for key in TEMPERATURES if key not in points]
        for key in missing:
            lines.append(f"* ln_tleak_slope_{sense}: {sense} sense at {key} C, "
                         f"{stall_cause(name, key, stalls)}")
        if not missing:
            slope, r2 = line_fit(points)
            ends = two_point_slope(points, TEMPERATURES[0], TEMPERATURES[-1])
            lines.append(f"ln_tleak_slope_{sense} = {slope:.6g}")
            lines.append(f"ln_tleak_r2_{sense} = {r2:.6g}")
            lines.append(f"ln_tleak_slope2_{sense} = {ends:.6g}")

        # monotonic range
        inside, _ = ranges[sense]
        if len(inside) >= 3:
            slope, r2 = line_fit({key: points[key] for key in inside})
            lines.append(f"ln_tleak_slope_rise_{sense} = {slope:.6g}")
            lines.append(f"ln_tleak_r2_rise_{sense} = {r2:.6g}")
        else:
            held = ("no point", "one point", "two points")[len(inside)]
            lines.append(f"* ln_tleak_slope_rise_{sense}: the monotonic range holds {held}, "
                         f"a fit needs three")
    return lines


def calibration_lines(figures, stalls, ranges):
    lines = []
    for sense in SENSES:
        name = f"tleak_{sense}"
        points = figures.get(name, {})
        inside, _ = ranges[sense]
        if len(inside) < 2:
            inside = []
            lines.append(f"* cal_{sense}: no monotonic range, no calibration is read")
        else:
            outside = [key for key in TEMPERATURES if key not in inside]
            left_out = f", leaving out {listing(outside)}" if outside else ""
            lines.append(f"* cal_{sense}: read on the monotonic range {span(inside)}{left_out}")

        for kind, (_, keys) in CALIBRATIONS.items():
            title = f"cal_{kind}_err_{sense}"
            missing = [key for key in keys if key not in points]
            for key in missing:
                lines.append(f"* {title}: no t_leak at {key} C, {stall_cause(name, key, stalls)}")
            beyond = [key for key in keys if key in points and key not in inside]
            if beyond and inside:
                verb = "is" if len(beyond) == 1 else "are"
                lines.append(f"* {title}: not made, {listing(beyond)} {verb} outside "
                             f"the monotonic range {span(inside)}")
            elif beyond:
                lines.append(f"* {title}: not made, the {sense} sense has no monotonic range")
            if missing or beyond:
                continue

            try:
                errors, unread = calibration_errors({key: points[key] for key in inside}, kind)
            except ValueError as error:
                lines.append(f"* {title}: {error}")
                continue
            for key in unread:
                lines.append(f"* {title}: no estimate at {key} C, the calibration has no root "
                             f"on its branch at a positive absolute temperature")
            for key, error in errors.items():
                lines.append(f"{title}_at_{label(key)} = {error:.4g}")
            if errors:
                lines.append(f"{title}_worst = {worst(errors.values()):.4g}")
            else:
                lines.append(f"* {title}: no point off the calibration has an estimate")
    return lines


def crossing_lines(figures, no_dc):
    lines = []
    for name, level in CROSSINGS:
        points = figures.get(name, {})
        unexplained = [key for key in TEMPERATURES
                       if key not in points and key not in no_dc.get(name, {})]
        if unexplained:
            lines.append(f"* {name}: no figure and no no-DC line at {listing(unexplained)}, no crossing read")
            continue
        if len(points) < 2:
            lines.append(f"* {name}: fewer than two DC points, no crossing read")
            continue

        found = crossing_spans(points, level)
        keys = sorted(points)
        if not found:
            side = "above" if points[keys[0]] > level else "below"
            lines.append(f"* {name} stays {side} {level} from {keys[0]} C to {keys[-1]} C")
        for index, (value, left, right) in enumerate(found, start=1):
            figure = f"{name}_crosses_{str(level).replace('.', 'p')}_{index}"
            lines.append(f"{figure} = {value:.4g}")
            gap = [key for key in TEMPERATURES if left < key < right]
            if gap:
                lines.append(f"* {figure}: interpolated from {left} C to {right} C "
                             f"across {listing(gap)}, where there is no DC value")
    return lines


def dc_lines(table):
    lines = []
    for tag, solved in table.items():
        unsolved = [key for key in TEMPERATURES if key not in solved]
        if not unsolved:
            lines.append(f"* dc_{tag}: DC points at every temperature")
        elif not solved:
            lines.append(f"* dc_{tag}: no DC point at any temperature")
        else:
            lines.append(f"* dc_{tag}: DC points at {listing(solved)}, none at {listing(unsolved)}")
    return lines


def report(text):
    """Figure and comment lines of the gmin share, monotonic range, fits,
    calibrations and crossings."""
    figures, stalls, no_dc = parse(text)
    table = dc_points(figures)
    for sense in SENSES:
        for key, value in figures.get(f"tleak_{sense}", {}).items():
            if value <= 0.0:
                raise ValueError(f"tleak_{sense} at {key} C is not positive")
    ranges = {sense: rising_range(figures.get(f"tleak_{sense}", {})) for sense in SENSES}

    return (share_lines(figures, stalls, no_dc, table)
            + range_lines(figures, stalls, ranges)
            + slope_lines(figures, stalls, ranges)
            + calibration_lines(figures, stalls, ranges)
            + crossing_lines(figures, no_dc)
            + dc_lines(table))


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
