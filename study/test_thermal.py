# ------------------------------------------------------------------------------
# test_thermal.py     checks of the thermal fit script
# ------------------------------------------------------------------------------

import math

import pytest

import thermal

# ln(t) falls by 0.05 per K from 0.1 s at 25 C
SLOPE = -0.05


def straight(slope=SLOPE):
    return {key: 0.1 * math.exp(slope * (key - 25)) for key in thermal.TEMPERATURES}


def run_log(points_n, points_p, gmin=0.5, stalls=(), fallback=()):
    lines = ["Circuit: thermal bench", "pilot_cross = 1.0e-01"]
    for key in thermal.TEMPERATURES:
        at = thermal.label(key)
        lines.append(f"op_from_tran_at_{at} = {1 if key in fallback else 0}")
        for k in (1, 3):
            lines.append(f"share_n_s{k}_at_{at} = 0.9")
            lines.append(f"share_p_s{k}_at_{at} = 0.9")
            lines.append(f"rleak_n_s{k}_at_{at} = 5.0")
        for sense, points in (("n", points_n), ("p", points_p)):
            if key in points:
                lines.append(f"tleak_{sense}_at_{at}          =  {points[key]:.6e} targ=  1.0e+00 trig=  5.0e-01")
            lines.append(f"gmin_pct_{sense}_at_{at} = {gmin}")
        lines.append(f"share_n_s2_at_{at} = {1.2 - 0.01 * (key + 40):.4f}")
        lines.append(f"share_p_s2_at_{at} = 0.8")
        lines.append(f"rleak_n_s2_at_{at} = {1.0 + 0.1 * (key + 40):.4f}")
        lines.append(f"rleak_p_s2_at_{at} = 3.0")
    lines.extend(stalls)
    return "\n".join(lines) + "\n"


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


def test_a_missing_point_fails_the_two_point_slope():
    points = straight()
    del points[75]
    with pytest.raises(ValueError, match="no point at 75"):
        thermal.two_point_slope(points, 25, 75)


# ------------------------------------------------------------------------------
# calibration and crossings
# ------------------------------------------------------------------------------

def test_calibration_error_is_zero_on_a_line_and_signed_off_it():
    assert all(abs(error) < 1e-9 for error in thermal.calibration_errors(straight()).values())
    points = straight()
    points[100] = points[100] * math.exp(-0.05 * 2.0)
    assert thermal.calibration_errors(points)[100] == pytest.approx(2.0)
    points = straight()
    points[100] = points[100] * math.exp(0.05 * 2.0)
    assert thermal.calibration_errors(points)[100] == pytest.approx(-2.0)


def test_crossings_are_interpolated_in_both_directions():
    assert thermal.crossings({0: 1.0, 25: 0.0, 50: 1.0}, 0.5) == pytest.approx([12.5, 37.5])
    assert thermal.crossings({0: 0.4, 25: 0.6}, 0.5) == pytest.approx([12.5])
    assert thermal.crossings({0: 0.6, 25: 0.7}, 0.5) == []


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
    assert found["cal_err_n_worst"] == pytest.approx(0.0, abs=1e-3)


def test_the_largest_gmin_share_is_taken_whichever_sense_holds_it():
    text = run_log(straight(), straight()).replace("gmin_pct_p_at_m40 = 0.5", "gmin_pct_p_at_m40 = 7.5")
    assert figures_of(thermal.report(text))["gmin_share_pct"] == pytest.approx(7.5)
    text = run_log(straight(), straight()).replace("gmin_pct_n_at_125 = 0.5", "gmin_pct_n_at_125 = 9.25")
    assert figures_of(thermal.report(text))["gmin_share_pct"] == pytest.approx(9.25)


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


def test_a_missing_point_without_a_stall_line_withholds_the_slope():
    points = straight()
    del points[50]
    lines = thermal.report(run_log(points, straight()))
    assert "ln_tleak_slope_n" not in figures_of(lines)
    assert "* ln_tleak_slope_n: n sense at 50 C, no figure and no stall line" in lines


def test_a_missing_gmin_share_withholds_the_largest():
    text = run_log(straight(), straight()).replace("gmin_pct_n_at_0 = 0.5\n", "")
    assert "gmin_share_pct" not in figures_of(thermal.report(text))


def test_a_garbled_figure_fails():
    text = run_log(straight(), straight()).replace("gmin_pct_n_at_25 = 0.5", "gmin_pct_n_at_25 = 0.5fA")
    with pytest.raises(ValueError, match="garbled"):
        thermal.report(text)
    text = run_log(straight(), straight()).replace("gmin_pct_p_at_75 = 0.5", "gmin_pct_p_at_75 = nan")
    with pytest.raises(ValueError, match="garbled"):
        thermal.report(text)


def test_a_temperature_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="not one of the sweep"):
        thermal.report(run_log(straight(), straight()) + "tleak_n_at_30 = 1.0\n")


def test_a_point_printed_twice_or_both_stalled_and_printed_fails():
    with pytest.raises(ValueError, match="printed twice"):
        thermal.report(run_log(straight(), straight()) + "tleak_p_at_25 = 1.0\n")
    with pytest.raises(ValueError, match="both a figure and a stall"):
        thermal.report(run_log(straight(), straight()) + "tleak_p_at_25 stall: no crossing\n")


def test_the_script_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        thermal.main([])
    with pytest.raises(SystemExit, match="not found"):
        thermal.main([str(tmp_path / "run.log")])


def test_fallback_points_are_left_out_of_the_crossings():
    lines = thermal.report(run_log(straight(), straight(), fallback=(-40, -20, 0)))
    found = figures_of(lines)
    assert "rleak_n_s2_crosses_2p0_1" not in found
    assert "* rleak_n_s2 stays above 2.0 from 25 C to 125 C" in lines
    assert found["share_n_s2_crosses_0p5_1"] == pytest.approx(30.0)
    assert "* crossings read from 25 C up, the other points are transient fallbacks" in lines


def test_a_share_that_is_not_positive_withholds_the_largest():
    for value in ("-5.65", "0"):
        text = run_log(straight(), straight()).replace("gmin_pct_p_at_m40 = 0.5", f"gmin_pct_p_at_m40 = {value}")
        lines = thermal.report(text)
        assert "gmin_share_pct" not in figures_of(lines)
        assert any(line.startswith("* gmin_share_pct: gmin_pct_p at -40 C") for line in lines)


def test_a_run_without_the_fallback_flags_fails():
    text = run_log(straight(), straight()).replace("op_from_tran_at_50 = 0\n", "")
    with pytest.raises(ValueError, match="op_from_tran"):
        thermal.report(text)
