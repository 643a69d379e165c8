# ------------------------------------------------------------------------------
# test_thermal.py     checks of the thermal fit script
# ------------------------------------------------------------------------------

import math
import re

import pytest

import thermal

# ln(t) falls by 0.05 per K from 0.1 s at 25 C
SLOPE = -0.05

# Arrhenius points, t = t0 exp(Ea / kT), 0.1 s at 25 C
ENERGY    = 0.5
BOLTZMANN = 8.617333e-5
PREFACTOR = 0.1 * math.exp(-ENERGY / (BOLTZMANN * 298.15))


def straight(slope=SLOPE):
    return {key: 0.1 * math.exp(slope * (key - 25)) for key in thermal.TEMPERATURES}


def arrhenius():
    return {key: PREFACTOR * math.exp(ENERGY / (BOLTZMANN * (key + 273.15)))
            for key in thermal.TEMPERATURES}


def held(series, tag, key):
    if (series, tag) == ("share", "n_s2"):
        return f"{1.2 - 0.01 * (key + 40):.4f}"
    if (series, tag) == ("rleak", "n_s2"):
        return f"{1.0 + 0.1 * (key + 40):.4f}"
    if series == "share":
        return "0.8" if tag == "p_s2" else "0.9"
    if series == "rleak":
        return "3.0" if tag == "p_s2" else "5.0"
    return "10.0"


def run_log(points_n, points_p, gmin=0.5, stalls=()):
    lines = ["Circuit: thermal bench", "pilot_cross = 1.0e-01"]
    for key in thermal.TEMPERATURES:
        at = thermal.label(key)
        for sense in thermal.SENSES:
            for stack in thermal.STACKS:
                tag = f"{sense}_{stack}"
                lines.append(f"dc_{tag}_at_{at} = 1")
                for series in thermal.HELD:
                    lines.append(f"{series}_{tag}_at_{at} = {held(series, tag, key)}")
                lines.append(f"node_agreement_mv_{tag}_at_{at} = 0.02")
                lines.append(f"kcl_closure_pct_{tag}_at_{at} = 0.001")
        for sense, points in (("n", points_n), ("p", points_p)):
            lines.append(f"points_pilot_{sense}_at_{at} = 2000")
            if key in points:
                lines.append(f"tleak_{sense}_at_{at}          =  {points[key]:.9e} targ=  1.0e+00 trig=  5.0e-01")
            lines.append(f"gmin_pct_{sense}_at_{at} = {gmin}")
            lines.append(f"gmin_tleak_pct_{sense}_at_{at} = {gmin}")
    lines.extend(stalls)
    return "\n".join(lines) + "\n"


def without_dc(text, tag, key, cause="no operating point"):
    """The log with the held-output point of one sense and stack failed."""
    at = thermal.label(key)
    text = text.replace(f"dc_{tag}_at_{at} = 1\n", f"dc_{tag}_at_{at} = 0\n")
    for series in thermal.HELD + ("node_agreement_mv", "kcl_closure_pct"):
        text = re.sub(rf"^{series}_{tag}_at_{at} = .*$", f"{series}_{tag}_at_{at} no DC value: {cause}",
                      text, flags=re.M)
    return text


def figures_of(lines):
    found = {}
    for line in lines:
        if not line.startswith("*"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# ------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------

def test_a_straight_line_fits_exactly_and_agrees_with_two_points():
    slope, r2 = thermal.line_fit(straight())
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert r2 == pytest.approx(1.0, abs=1e-12)
    assert thermal.two_point_slope(straight(), -40, 125) == pytest.approx(slope, rel=1e-9)


def test_two_points_in_either_order_give_the_same_slope():
    points = straight()
    points[50] *= 1.3
    assert thermal.two_point_slope(points, 0, 50) == pytest.approx(thermal.two_point_slope(points, 50, 0))


def test_the_fit_does_not_depend_on_the_order_of_the_points():
    points = straight()
    points[-20] *= 2.0
    backwards = dict(reversed(list(points.items())))
    assert thermal.line_fit(points) == pytest.approx(thermal.line_fit(backwards))


# A slope of -0.05 read by hand from the 25 C and 75 C points: ln(0.1 e^-2.5)
# less ln(0.1), over 50 K.
def test_two_point_slope_by_hand():
    points = {25: 0.1, 75: 0.1 * math.exp(-2.5)}
    assert thermal.two_point_slope(points, 25, 75) == pytest.approx(-0.05)


def test_a_point_that_is_zero_or_negative_fails():
    points = straight()
    points[0] = -0.2
    with pytest.raises(ValueError, match="not positive"):
        thermal.line_fit(points)
    with pytest.raises(ValueError, match="not positive"):
        thermal.two_point_slope(points, 0, 25)
    for kind in thermal.CALIBRATIONS:
        with pytest.raises(ValueError, match="t_leak at 0 C is not positive"):
            thermal.calibration_errors(points, kind)
    with pytest.raises(ValueError, match="tleak_n at 0 C is not positive"):
        thermal.report(run_log(points, straight()))


def test_a_missing_point_fails_the_two_point_slope():
    points = straight()
    del points[75]
    with pytest.raises(ValueError, match="no t_leak at 75 C"):
        thermal.two_point_slope(points, 25, 75)


# ------------------------------------------------------------------------------
# monotonic range
# ------------------------------------------------------------------------------

STALL = "no crossing within 400 s after the ring history"


def test_the_range_ends_at_a_fold_whichever_way_the_values_differ():
    points = straight()
    points[-20], points[-40] = 33.9, 31.6
    assert thermal.rising_range(points) == ([-20, 0, 25, 50, 75, 100, 125], -40)
    lines = thermal.report(run_log(straight(), points))
    found = figures_of(lines)
    assert found["tleak_rise_low_p"] == -20
    assert found["tleak_rise_high_p"] == 125
    assert ("* tleak_rise_p: ends at -20 C, t_leak at -40 C (31.6 s) is not above "
            "the value at -20 C (33.9 s)") in lines
    assert "ln_tleak_slope_p" in found

    points[-20], points[-40] = 31.6, 33.9
    assert thermal.rising_range(points) == (list(thermal.TEMPERATURES), None)
    lines = thermal.report(run_log(straight(), points))
    found = figures_of(lines)
    assert found["tleak_rise_low_p"] == -40
    assert found["tleak_rise_high_p"] == 125
    assert "* tleak_rise_p: ends at -40 C, the coldest sweep point is reached" in lines


def test_a_fold_in_the_middle_ends_the_range_there():
    points = straight()
    points[50] = points[75] * 0.9
    assert thermal.rising_range(points) == ([75, 100, 125], 50)
    points[50] = points[75] * 1.1
    assert thermal.rising_range(points) == (list(thermal.TEMPERATURES), None)


def test_two_equal_adjacent_values_end_the_range():
    points = straight()
    points[0] = points[25]
    assert thermal.rising_range(points) == ([25, 50, 75, 100, 125], 0)
    lines = thermal.report(run_log(points, straight()))
    assert figures_of(lines)["tleak_rise_low_n"] == 25
    assert "* tleak_rise_n: ends at 25 C, t_leak at 0 C (0.1 s) is not above the value at 25 C (0.1 s)" in lines


def test_a_stall_in_the_middle_ends_the_range():
    points = straight()
    del points[50]
    lines = thermal.report(run_log(points, straight(), stalls=[f"tleak_n_at_50 stall: {STALL}"]))
    found = figures_of(lines)
    assert found["tleak_rise_low_n"] == 75
    assert found["tleak_rise_high_n"] == 125
    assert f"* tleak_rise_n: ends at 75 C, there is no t_leak at 50 C ({STALL})" in lines
    assert found["ln_tleak_slope_rise_n"] == pytest.approx(SLOPE, rel=1e-9)
    assert found["ln_tleak_r2_rise_n"] == pytest.approx(1.0)
    assert "ln_tleak_slope_n" not in found
    assert f"* ln_tleak_slope_n: n sense at 50 C, {STALL}" in lines


def test_a_warmest_point_without_t_leak_gives_no_range():
    points = straight()
    del points[125]
    lines = thermal.report(run_log(points, straight(), stalls=[f"tleak_n_at_125 stall: {STALL}"]))
    found = figures_of(lines)
    assert not any(name.startswith(("tleak_rise_", "ln_tleak_slope_rise_", "ln_tleak_r2_rise_"))
                   and name.endswith("_n") for name in found)
    assert f"* tleak_rise_n: no range, there is no t_leak at 125 C ({STALL})" in lines
    assert "* ln_tleak_slope_rise_n: the monotonic range holds no point, a fit needs three" in lines
    assert "* cal_n: no monotonic range, no calibration is read" in lines
    assert not any(name.startswith("cal_") and "_err_n" in name for name in found)
    assert found["tleak_rise_low_p"] == -40


def test_a_range_of_one_point_prints_no_range():
    points = straight()
    points[100] = points[125] * 0.5
    assert thermal.rising_range(points) == ([125], 100)
    lines = thermal.report(run_log(points, straight()))
    found = figures_of(lines)
    assert "tleak_rise_low_n" not in found
    assert "tleak_rise_high_n" not in found
    assert "ln_tleak_slope_rise_n" not in found
    assert any(line.startswith("* tleak_rise_n: no range, it holds 125 C alone and t_leak at 100 C")
               for line in lines)
    assert "* cal_n: no monotonic range, no calibration is read" in lines


def test_a_range_of_two_points_prints_the_range_but_no_fit():
    points = straight()
    points[75] = points[100] * 0.5
    lines = thermal.report(run_log(points, straight()))
    found = figures_of(lines)
    assert found["tleak_rise_low_n"] == 100
    assert found["tleak_rise_high_n"] == 125
    assert "ln_tleak_slope_rise_n" not in found
    assert "ln_tleak_r2_rise_n" not in found
    assert "* ln_tleak_slope_rise_n: the monotonic range holds two points, a fit needs three" in lines


# The fold at -40 C bends the fit over the sweep, while the fit over the
# range stays on the line.
def test_the_slope_over_the_range_leaves_the_fold_out():
    points = straight()
    points[-40] = points[-20] * 0.9
    found = figures_of(thermal.report(run_log(points, straight())))
    assert found["ln_tleak_slope_rise_n"] == pytest.approx(SLOPE, rel=1e-6)
    assert found["ln_tleak_r2_rise_n"] == pytest.approx(1.0)
    assert found["ln_tleak_slope_n"] > SLOPE + 1e-3
    assert found["ln_tleak_r2_n"] < 0.99
    assert found["ln_tleak_slope_rise_p"] == pytest.approx(found["ln_tleak_slope_p"], rel=1e-6)


def test_the_calibrations_read_the_range_only():
    points = arrhenius()
    points[-40] = points[-20] * 0.95
    lines = thermal.report(run_log(points, arrhenius()))
    found = figures_of(lines)
    assert "* cal_n: read on the monotonic range -20 C to 125 C, leaving out -40 C" in lines
    assert "* cal_p: read on the monotonic range -40 C to 125 C" in lines
    inside = {key: value for key, value in points.items() if key != -40}
    for kind in thermal.CALIBRATIONS:
        assert f"cal_{kind}_err_n_at_m40" not in found
        assert f"cal_{kind}_err_p_at_m40" in found
        errors, _ = thermal.calibration_errors(inside, kind)
        assert found[f"cal_{kind}_err_n_worst"] == pytest.approx(thermal.worst(errors.values()), rel=1e-3, abs=1e-6)
    assert found["cal_t_err_n_worst"] == pytest.approx(found["cal_t_err_n_at_m20"])
    assert found["cal_t_err_n_worst"] > found["cal_t_err_p_worst"]


def test_a_calibration_point_outside_the_range_is_refused():
    points = arrhenius()
    points[50] = points[75] * 0.8
    lines = thermal.report(run_log(points, arrhenius()))
    found = figures_of(lines)
    assert ("* cal_n: read on the monotonic range 75 C to 125 C, "
            "leaving out -40, -20, 0, 25, 50 C") in lines
    for kind in thermal.CALIBRATIONS:
        assert f"* cal_{kind}_err_n: not made, 25 C is outside the monotonic range 75 C to 125 C" in lines
        assert not any(name.startswith(f"cal_{kind}_err_n") for name in found)
        assert f"cal_{kind}_err_p_worst" in found


# ------------------------------------------------------------------------------
# calibration
# ------------------------------------------------------------------------------

def test_calibration_error_is_zero_on_a_line_and_signed_off_it():
    errors, unread = thermal.calibration_errors(straight(), "t")
    assert unread == []
    assert sorted(errors) == [-40, -20, 0, 50, 100, 125]
    assert all(abs(error) < 1e-9 for error in errors.values())
    points = straight()
    points[100] = points[100] * math.exp(-0.05 * 2.0)
    assert thermal.calibration_errors(points, "t")[0][100] == pytest.approx(2.0)
    points = straight()
    points[100] = points[100] * math.exp(0.05 * 2.0)
    assert thermal.calibration_errors(points, "t")[0][100] == pytest.approx(-2.0)


def test_the_inverse_line_and_the_quadratic_read_arrhenius_points_within_0p01_c():
    points = arrhenius()
    for fit in (thermal.line_in_inverse_t, thermal.quadratic_in_inverse_t):
        reader = fit(points)
        for key, time in points.items():
            assert reader(time) == pytest.approx(key, abs=0.01)
    for kind, keys in (("inv", (25, 75)), ("quad", (25, 75, 125))):
        errors, unread = thermal.calibration_errors(points, kind)
        assert unread == []
        assert sorted(errors) == [key for key in thermal.TEMPERATURES if key not in keys]
        assert all(abs(error) < 0.01 for error in errors.values())


# On Arrhenius points ln t - ln t(25 C) = (Ea/k)(1/T - 1/T25) with T in
# kelvin, and the line through 25 C and 75 C has the slope
# (Ea/k)(1/T75 - 1/T25)/50. Reading T back gives 25 + (T - 25) T75 / T, so
# the error is (T - 25)(75 - T) / T in kelvin.
def test_the_line_in_t_misses_arrhenius_points_by_the_hand_calculation():
    errors, _ = thermal.calibration_errors(arrhenius(), "t")
    cold = (-40 - 25) * (75 - (-40)) / (273.15 - 40)
    hot = (125 - 25) * (75 - 125) / (273.15 + 125)
    assert cold == pytest.approx(-32.06090, abs=1e-5)
    assert hot == pytest.approx(-12.55808, abs=1e-5)
    assert errors[-40] == pytest.approx(cold, abs=1e-6)
    assert errors[125] == pytest.approx(hot, abs=1e-6)


# Without 125 C the n sense has no monotonic range, so the report makes no
# calibration of it even where calibration_errors alone would.
@pytest.mark.parametrize("key, failing", [
    (25, ("t", "inv", "quad")),
    (75, ("t", "inv", "quad")),
    (125, ("quad",)),
])
def test_a_missing_calibration_point_fails_the_calibrations_that_need_it(key, failing):
    points = arrhenius()
    del points[key]
    for kind in thermal.CALIBRATIONS:
        if kind in failing:
            with pytest.raises(ValueError, match=f"no t_leak at {key} C"):
                thermal.calibration_errors(points, kind)
        else:
            assert thermal.calibration_errors(points, kind)[0]

    cause = "no crossing within 10 s after the ring history"
    lines = thermal.report(run_log(points, arrhenius(), stalls=[f"tleak_n_at_{key} stall: {cause}"]))
    found = figures_of(lines)
    for kind in thermal.CALIBRATIONS:
        assert f"cal_{kind}_err_p_worst" in found
        assert not any(name.startswith(f"cal_{kind}_err_n") for name in found)
        if kind in failing:
            assert f"* cal_{kind}_err_n: no t_leak at {key} C, {cause}" in lines
        else:
            assert f"* cal_{kind}_err_n: not made, the n sense has no monotonic range" in lines


def test_the_worst_calibration_error_keeps_its_sign_whichever_is_larger():
    points = straight()
    points[100] *= math.exp(-0.05 * 3.0)
    points[0] *= math.exp(0.05 * 1.0)
    found = figures_of(thermal.report(run_log(points, straight())))
    assert found["cal_t_err_n_at_100"] == pytest.approx(3.0, abs=1e-3)
    assert found["cal_t_err_n_at_0"] == pytest.approx(-1.0, abs=1e-3)
    assert found["cal_t_err_n_worst"] == pytest.approx(3.0, abs=1e-3)

    points = straight()
    points[100] *= math.exp(-0.05 * 1.0)
    points[0] *= math.exp(0.05 * 3.0)
    found = figures_of(thermal.report(run_log(points, straight())))
    assert found["cal_t_err_n_worst"] == pytest.approx(-3.0, abs=1e-3)
    assert thermal.worst([1.0, -3.0]) == -3.0
    assert thermal.worst([-1.0, 3.0]) == 3.0


def test_the_worst_error_of_the_report_matches_the_hand_calculation():
    found = figures_of(thermal.report(run_log(arrhenius(), arrhenius())))
    assert found["cal_t_err_n_worst"] == pytest.approx(-32.06, abs=0.01)
    assert found["cal_t_err_p_at_125"] == pytest.approx(-12.56, abs=0.01)
    assert abs(found["cal_inv_err_n_worst"]) < 0.01
    assert abs(found["cal_quad_err_p_worst"]) < 0.01


def test_branch_root_takes_the_root_on_the_wanted_side_of_the_vertex():
    assert thermal.branch_root(1.0, 0.0, -4.0, 1.0) == pytest.approx(2.0)
    assert thermal.branch_root(1.0, 0.0, -4.0, -1.0) == pytest.approx(-2.0)
    assert thermal.branch_root(-1.0, 4.0, 0.0, 1.0) == pytest.approx(0.0)
    assert thermal.branch_root(-1.0, 4.0, 0.0, -1.0) == pytest.approx(4.0)
    assert thermal.branch_root(0.0, 2.0, -4.0, 1.0) == pytest.approx(2.0)
    # nearly straight, where the plain formula loses every digit
    assert thermal.branch_root(1e-20, 1.0, -3.0, 1.0) == pytest.approx(3.0, rel=1e-12)


def test_a_discriminant_at_zero_gives_the_vertex_and_just_below_gives_no_root():
    assert thermal.branch_root(1.0, -2.0, 1.0, 1.0) == pytest.approx(1.0)
    assert thermal.branch_root(1.0, -2.0, 1.0 + 1e-9, 1.0) is None


# Through these points the quadratic in 1/T peaks near 10 C at about
# 1.08 t_leak(25 C), so 0 C is read and -20 C and -40 C are not.
def test_a_quadratic_without_a_root_on_its_branch_gives_no_estimate():
    points = arrhenius()
    for key, power in ((125, -2.5), (100, -1.7), (75, -1.0), (50, -0.5),
                       (0, 0.05), (-20, 0.5), (-40, 1.0)):
        points[key] = points[25] * math.exp(power)
    errors, unread = thermal.calibration_errors(points, "quad")
    assert -40 in unread
    assert 100 in errors

    lines = thermal.report(run_log(points, arrhenius()))
    found = figures_of(lines)
    assert "cal_quad_err_n_at_m40" not in found
    assert "cal_quad_err_n_at_0" in found
    assert "cal_quad_err_n_at_100" in found
    assert "cal_quad_err_n_worst" in found
    assert "cal_inv_err_n_at_m40" in found
    assert any(line.startswith("* cal_quad_err_n: no estimate at -40 C") for line in lines)
    assert "* cal_n: read on the monotonic range -40 C to 125 C" in lines


def test_a_quadratic_that_turns_between_its_points_prints_no_figures():
    points = arrhenius()
    for key, power in ((125, -2.0), (100, -1.99), (75, -1.98), (50, -1.0)):
        points[key] = points[25] * math.exp(power)
    with pytest.raises(ValueError, match="turns between its points"):
        thermal.quadratic_in_inverse_t(points)
    lines = thermal.report(run_log(points, arrhenius()))
    assert not any(name.startswith("cal_quad_err_n") for name in figures_of(lines))
    assert "cal_inv_err_n_worst" in figures_of(lines)
    assert "* cal_quad_err_n: the quadratic through 25 C, 75 C and 125 C turns between its points" in lines


def test_a_flat_line_gives_no_calibration():
    points = arrhenius()
    points[75] = points[25]
    for kind in thermal.CALIBRATIONS:
        with pytest.raises(ValueError):
            thermal.calibration_errors(points, kind)
    lines = thermal.report(run_log(points, arrhenius()))
    assert "* cal_t_err_n: not made, 25 C is outside the monotonic range 75 C to 125 C" in lines
    assert not any(name.startswith("cal_t_err_n") for name in figures_of(lines))


# The line in 1/T reaches infinite temperature at t = t0, the Arrhenius
# prefactor, and has no reading at or below it.
def test_the_inverse_line_gives_no_estimate_at_or_below_its_prefactor():
    reader = thermal.line_in_inverse_t(arrhenius())
    hot = PREFACTOR * math.exp(ENERGY / (BOLTZMANN * 10000.0))
    assert reader(hot) == pytest.approx(10000.0 - 273.15, rel=1e-6)
    assert reader(PREFACTOR * (1.0 - 1e-9)) is None
    assert thermal.celsius(0.0) is None
    assert thermal.celsius(1e-3) == pytest.approx(1000.0 - 273.15)


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def test_crossings_are_interpolated_in_both_directions():
    assert thermal.crossings({0: 1.0, 25: 0.0, 50: 1.0}, 0.5) == pytest.approx([12.5, 37.5])
    assert thermal.crossings({0: 0.4, 25: 0.6}, 0.5) == pytest.approx([12.5])
    assert thermal.crossings({0: 0.6, 25: 0.7}, 0.5) == []


def test_points_without_a_dc_value_are_left_out_of_the_crossings():
    text = run_log(straight(), straight()).replace("share_n_s1_at_50 = 0.9", "share_n_s1_at_50 = 0.1")
    found = figures_of(thermal.report(text))
    assert found["share_n_s1_crosses_0p5_1"] == pytest.approx(37.5)
    assert found["share_n_s1_crosses_0p5_2"] == pytest.approx(62.5)

    lines = thermal.report(without_dc(text, "n_s1", 50))
    found = figures_of(lines)
    assert not any(name.startswith("share_n_s1_crosses") for name in found)
    assert "* share_n_s1 stays above 0.5 from -40 C to 125 C" in lines
    assert found["share_n_s2_crosses_0p5_1"] == pytest.approx(30.0)


def test_a_crossing_across_points_without_a_dc_value_is_flagged():
    text = run_log(straight(), straight())
    for key in (-20, 0):
        text = without_dc(text, "n_s2", key)
    lines = thermal.report(text)
    found = figures_of(lines)
    assert found["rleak_n_s2_crosses_2p0_1"] == pytest.approx(-30.0)
    assert ("* rleak_n_s2_crosses_2p0_1: interpolated from -40 C to 25 C across -20, 0 C, "
            "where there is no DC value") in lines
    assert not any(line.startswith("* share_n_s2_crosses") for line in lines)


def test_a_series_with_fewer_than_two_dc_points_reads_no_crossing():
    text = run_log(straight(), straight())
    for key in thermal.TEMPERATURES[:6]:
        text = without_dc(text, "n_s2", key)
    lines = thermal.report(text)
    assert "* rleak_n_s2 stays above 2.0 from 100 C to 125 C" in lines

    text = without_dc(text, "n_s2", 100)
    lines = thermal.report(text)
    assert "* rleak_n_s2: fewer than two DC points, no crossing read" in lines
    assert "* share_n_s2: fewer than two DC points, no crossing read" in lines


def test_a_held_point_neither_printed_nor_without_dc_value_withholds_the_crossings():
    text = run_log(straight(), straight()).replace("share_n_s2_at_50 = 0.3000\n", "")
    lines = thermal.report(text)
    assert not any(name.startswith("share_n_s2_crosses") for name in figures_of(lines))
    assert "* share_n_s2: no figure and no no-DC line at 50 C, no crossing read" in lines


# ------------------------------------------------------------------------------
# DC points
# ------------------------------------------------------------------------------

def test_the_dc_points_are_listed_per_sense_and_stack():
    text = run_log(straight(), straight())
    for key in (-40, -20, 0):
        text = without_dc(text, "p_s3", key)
    lines = thermal.report(text)
    assert "* dc_p_s3: DC points at 25, 50, 75, 100, 125 C, none at -40, -20, 0 C" in lines
    assert "* dc_n_s1: DC points at every temperature" in lines
    assert sum(line.startswith("* dc_") for line in lines) == 6


def test_a_run_without_a_dc_line_fails():
    text = run_log(straight(), straight()).replace("dc_p_s2_at_50 = 1\n", "")
    with pytest.raises(ValueError, match="dc_p_s2 is not printed at 50 C"):
        thermal.report(text)
    text = run_log(straight(), straight()).replace("dc_n_s1_at_m40 = 1\n", "dc_n_s1_at_m40 no DC value: x\n")
    with pytest.raises(ValueError, match="dc_n_s1 is not printed at -40 C"):
        thermal.report(text)


@pytest.mark.parametrize("value", ["2", "1.0001", "-1", "0.5"])
def test_a_dc_flag_other_than_0_or_1_fails(value):
    text = run_log(straight(), straight()).replace("dc_n_s3_at_75 = 1\n", f"dc_n_s3_at_75 = {value}\n")
    with pytest.raises(ValueError, match="not 0 or 1"):
        thermal.report(text)


def test_a_dc_flag_that_disagrees_with_the_held_output_fails():
    text = run_log(straight(), straight()).replace("dc_n_s2_at_25 = 1\n", "dc_n_s2_at_25 = 0\n")
    with pytest.raises(ValueError, match="dc_n_s2 is 0 at 25 C but rleak_n_s2 is printed as a number"):
        thermal.report(text)
    text = without_dc(run_log(straight(), straight()), "n_s2", 25).replace(
        "dc_n_s2_at_25 = 0\n", "dc_n_s2_at_25 = 1\n")
    with pytest.raises(ValueError, match="dc_n_s2 is 1 at 25 C but rleak_n_s2 has no figure"):
        thermal.report(text)


# ------------------------------------------------------------------------------
# run logs
# ------------------------------------------------------------------------------

def test_a_full_run_prints_the_slopes_the_gmin_share_and_the_crossings():
    found = figures_of(thermal.report(run_log(straight(), straight(-0.03), gmin=0.5)))
    assert found["ln_tleak_slope_n"] == pytest.approx(SLOPE, rel=1e-5)
    assert found["ln_tleak_slope_p"] == pytest.approx(-0.03, rel=1e-5)
    assert found["ln_tleak_r2_n"] == pytest.approx(1.0)
    assert found["ln_tleak_slope2_n"] == pytest.approx(SLOPE, rel=1e-5)
    assert found["gmin_share_pct"] == pytest.approx(0.5)
    assert found["share_n_s2_crosses_0p5_1"] == pytest.approx(30.0)
    assert found["rleak_n_s2_crosses_2p0_1"] == pytest.approx(-30.0)
    assert found["cal_t_err_n_worst"] == pytest.approx(0.0, abs=1e-3)
    assert "cal_t_err_n_at_25" not in found
    assert "cal_quad_err_n_at_125" not in found
    assert "cal_inv_err_n_at_125" in found


def test_the_largest_gmin_share_is_taken_whichever_sense_holds_it():
    base = run_log(straight(), straight())
    text = base.replace("gmin_pct_n_at_m40 = 0.5", "gmin_pct_n_at_m40 = 7.5").replace(
        "gmin_pct_p_at_m40 = 0.5", "gmin_pct_p_at_m40 = 6.5")
    assert figures_of(thermal.report(text))["gmin_share_pct"] == pytest.approx(7.5)
    text = base.replace("gmin_pct_n_at_m40 = 0.5", "gmin_pct_n_at_m40 = 6.5").replace(
        "gmin_pct_p_at_m40 = 0.5", "gmin_pct_p_at_m40 = 7.5")
    assert figures_of(thermal.report(text))["gmin_share_pct"] == pytest.approx(7.5)
    text = base.replace("gmin_pct_n_at_125 = 0.5", "gmin_pct_n_at_125 = 9.25")
    assert figures_of(thermal.report(text))["gmin_share_pct"] == pytest.approx(9.25)


def test_the_gmin_share_falls_back_to_t_leak_where_the_dc_share_is_missing():
    text = run_log(straight(), straight()).replace(
        "gmin_pct_p_at_m20 = 0.5", "gmin_pct_p_at_m20 no DC value: no operating point").replace(
        "gmin_tleak_pct_p_at_m20 = 0.5", "gmin_tleak_pct_p_at_m20 = 3.25").replace(
        "gmin_tleak_pct_n_at_0 = 0.5", "gmin_tleak_pct_n_at_0 = 8.0")
    lines = thermal.report(text)
    assert figures_of(lines)["gmin_share_pct"] == pytest.approx(3.25)
    assert "* gmin_share_pct: p sense shares from t_leak at -20 C" in lines
    assert "* gmin_share_pct: n sense shares from DC points only" in lines


def test_a_missing_gmin_share_withholds_the_largest():
    text = run_log(straight(), straight()).replace("gmin_pct_n_at_0 = 0.5\n", "").replace(
        "gmin_tleak_pct_n_at_0 = 0.5\n", "")
    lines = thermal.report(text)
    assert "gmin_share_pct" not in figures_of(lines)
    assert ("* gmin_share_pct: n sense at 0 C has no share, gmin_pct_n is not printed "
            "and gmin_tleak_pct_n is not printed") in lines

    text = run_log(straight(), straight()).replace(
        "gmin_pct_n_at_m40 = 0.5", "gmin_pct_n_at_m40 no DC value: no operating point").replace(
        "gmin_tleak_pct_n_at_m40 = 0.5", "gmin_tleak_pct_n_at_m40 stall: no crossing within 10 s")
    lines = thermal.report(text)
    assert "gmin_share_pct" not in figures_of(lines)
    assert ("* gmin_share_pct: n sense at -40 C has no share, gmin_pct_n has no DC value "
            "(no operating point) and gmin_tleak_pct_n stalls (no crossing within 10 s)") in lines


def test_a_point_with_neither_dc_value_nor_t_leak_does_not_withhold_the_share():
    points = straight()
    del points[-40]
    text = without_dc(run_log(points, straight(), stalls=[f"tleak_n_at_m40 stall: {STALL}"]), "n_s2", -40)
    text = text.replace("gmin_pct_n_at_m40 = 0.5", "gmin_pct_n_at_m40 no DC value: no operating point").replace(
        "gmin_tleak_pct_n_at_m40 = 0.5", "gmin_tleak_pct_n_at_m40 stall: no t_leak or no output capacitance")
    lines = thermal.report(text)
    assert figures_of(lines)["gmin_share_pct"] == pytest.approx(0.5)
    assert ("* gmin_share_pct: n sense at -40 C enters no figure, rleak_n_s2 has no DC value "
            f"(no operating point) and tleak_n stalls ({STALL})") in lines
    assert not any(line.startswith("* gmin_share_pct: n sense at -40 C has no share") for line in lines)


def test_a_point_with_t_leak_or_a_dc_value_but_no_share_withholds_the_share():
    text = without_dc(run_log(straight(), straight()), "n_s2", -40).replace(
        "gmin_pct_n_at_m40 = 0.5", "gmin_pct_n_at_m40 no DC value: no operating point").replace(
        "gmin_tleak_pct_n_at_m40 = 0.5\n", "")
    lines = thermal.report(text)
    assert "gmin_share_pct" not in figures_of(lines)
    assert ("* gmin_share_pct: n sense at -40 C has no share, gmin_pct_n has no DC value "
            "(no operating point) and gmin_tleak_pct_n is not printed") in lines

    points = straight()
    del points[0]
    text = run_log(straight(), points, stalls=[f"tleak_p_at_0 stall: {STALL}"]).replace(
        "gmin_pct_p_at_0 = 0.5\n", "").replace(
        "gmin_tleak_pct_p_at_0 = 0.5", "gmin_tleak_pct_p_at_0 stall: no t_leak or no output capacitance")
    lines = thermal.report(text)
    assert "gmin_share_pct" not in figures_of(lines)
    assert any(line.startswith("* gmin_share_pct: p sense at 0 C has no share") for line in lines)

    text = without_dc(run_log(straight(), straight()), "p_s2", 50).replace(
        "gmin_pct_p_at_50 = 0.5", "gmin_pct_p_at_50 no DC value: no operating point").replace(
        "gmin_tleak_pct_p_at_50 = 0.5", "gmin_tleak_pct_p_at_50 = 0")
    lines = thermal.report(text)
    assert "gmin_share_pct" not in figures_of(lines)
    assert ("* gmin_share_pct: p sense at 50 C has a share of 0 from the t_leak run, "
            "the DUT current is not positive") in lines


def test_a_run_where_no_point_enters_a_figure_prints_no_share():
    text = run_log({}, {}, stalls=[f"tleak_{sense}_at_{thermal.label(key)} stall: {STALL}"
                                   for sense in thermal.SENSES for key in thermal.TEMPERATURES])
    for sense in thermal.SENSES:
        for key in thermal.TEMPERATURES:
            text = without_dc(text, f"{sense}_s2", key)
    lines = thermal.report(text)
    assert "gmin_share_pct" not in figures_of(lines)
    assert "* gmin_share_pct: no point enters a figure" in lines
    assert sum("enters no figure" in line for line in lines) == 16


def test_a_share_that_is_not_positive_withholds_the_largest():
    for value in ("-5.65", "0"):
        text = run_log(straight(), straight()).replace("gmin_pct_p_at_m40 = 0.5", f"gmin_pct_p_at_m40 = {value}")
        lines = thermal.report(text)
        assert "gmin_share_pct" not in figures_of(lines)
        assert any(line.startswith("* gmin_share_pct: p sense at -40 C has a share of") for line in lines)
    text = run_log(straight(), straight(), gmin=1e-9)
    assert figures_of(thermal.report(text))["gmin_share_pct"] == pytest.approx(1e-9)


def test_a_stall_withholds_the_slope_of_its_sense_only():
    points = straight()
    del points[-40]
    text = run_log(points, straight(), stalls=["tleak_n_at_m40 stall: no crossing within 10 s after the ring history"])
    lines = thermal.report(text)
    found = figures_of(lines)
    assert "ln_tleak_slope_n" not in found
    assert "ln_tleak_r2_n" not in found
    assert "ln_tleak_slope_p" in found
    assert "* ln_tleak_slope_n: n sense at -40 C, no crossing within 10 s after the ring history" in lines
    assert "cal_t_err_n_at_m40" not in found
    assert "cal_t_err_n_at_m20" in found


def test_a_missing_point_without_a_stall_line_withholds_the_slope():
    points = straight()
    del points[50]
    lines = thermal.report(run_log(points, straight()))
    assert "ln_tleak_slope_n" not in figures_of(lines)
    assert "* ln_tleak_slope_n: n sense at 50 C, no figure and no stall line" in lines


def test_a_garbled_figure_fails():
    text = run_log(straight(), straight()).replace("gmin_pct_n_at_25 = 0.5", "gmin_pct_n_at_25 = 0.5fA")
    with pytest.raises(ValueError, match="garbled"):
        thermal.report(text)
    text = run_log(straight(), straight()).replace("gmin_pct_p_at_75 = 0.5", "gmin_pct_p_at_75 = nan")
    with pytest.raises(ValueError, match="garbled"):
        thermal.report(text)


@pytest.mark.parametrize("line", [
    "rleak_n_s2_at_25 no DC: no operating point",
    "tleak_n_at_25 stalled: no crossing",
    "tleak_n_at_25 stall:",
    "kcl_closure_pct_p_s1_at_m40 no DC value:",
    "gmin_pct_n_at_0 0.5",
])
def test_a_garbled_line_fails(line):
    with pytest.raises(ValueError, match="garbled"):
        thermal.report(run_log(straight(), straight()) + line + "\n")


def test_a_garbled_or_missing_t_leak_line_still_fails(tmp_path):
    points = straight()
    points[-20], points[-40] = 33.9, 31.6
    text = run_log(straight(), points)
    garbled = text.replace("=  3.160000000e+01 targ", "=  31.6 s targ")
    assert garbled != text
    with pytest.raises(ValueError, match="garbled"):
        thermal.report(garbled)
    with pytest.raises(ValueError, match="garbled"):
        thermal.report(text + "tleak_n_at_m20 stall:\n")
    path = tmp_path / "run.log"
    path.write_text("")
    with pytest.raises(SystemExit, match="is not printed"):
        thermal.main([str(path)])


def test_a_temperature_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="not one of the sweep"):
        thermal.report(run_log(straight(), straight()) + "tleak_n_at_30 = 1.0\n")


def test_a_point_printed_twice_or_both_stalled_and_printed_fails():
    with pytest.raises(ValueError, match="printed twice"):
        thermal.report(run_log(straight(), straight()) + "tleak_p_at_25 = 1.0\n")
    with pytest.raises(ValueError, match="both a figure and a stall"):
        thermal.report(run_log(straight(), straight()) + "tleak_p_at_25 stall: no crossing\n")
    with pytest.raises(ValueError, match="both a figure and a no-DC line"):
        thermal.report(run_log(straight(), straight()) + "rleak_n_s1_at_0 no DC value: no operating point\n")
    with pytest.raises(ValueError, match="both a stall and a no-DC line"):
        thermal.report(run_log(straight(), straight()) + "x_at_0 no DC value: a\nx_at_0 stall: b\n")
    with pytest.raises(ValueError, match="printed twice"):
        thermal.report(run_log(straight(), straight()) + "x_at_0 no DC value: a\nx_at_0 no DC value: a\n")


def test_the_script_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        thermal.main([])
    with pytest.raises(SystemExit, match="not found"):
        thermal.main([str(tmp_path / "run.log")])


def test_the_script_prints_the_report_of_a_log(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(run_log(straight(), straight()))
    thermal.main([str(path)])
    assert "gmin_share_pct = 0.5" in capsys.readouterr().out.splitlines()
    path.write_text(run_log(straight(), straight()) + "tleak_n_at_0 = x\n")
    with pytest.raises(SystemExit, match="garbled"):
        thermal.main([str(path)])
