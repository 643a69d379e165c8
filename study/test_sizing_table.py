# ------------------------------------------------------------------------------
# test_sizing_table.py  checks of the sizing table script
# ------------------------------------------------------------------------------

import pytest

import sizing_table

LOG = """\
Circuit: eg_lkmon_inv_1 stack sizes
s2_pw100_pl15_nw42_nl18_tplh_ps = 200.0
s2_pw100_pl15_nw42_nl18_tphl_ps = 180.0
s2_pw100_pl15_nw42_nl18_tp_ratio = 1.1111
s2_pw100_pl15_nw42_nl18_rleak_n = 34.76
s2_pw100_pl15_nw42_nl18_n_ground_fa = 43.98
nand1_own_tplh_ps = 170.0
nand1_own_tphl_ps = 189.0
tplh                =  1.815084e-10 targ=  1.170266e-08 trig=  1.152115e-08
"""


def test_parse_groups_figures_by_candidate():
    runs = sizing_table.parse(LOG)
    assert runs["s2_pw100_pl15_nw42_nl18"]["tp_ratio"] == pytest.approx(1.1111)
    assert runs["s2_pw100_pl15_nw42_nl18"]["n_ground_fa"] == pytest.approx(43.98)
    assert runs["nand1_own"]["tphl_ps"] == pytest.approx(189.0)
    assert "tplh" not in runs


def test_margin_is_the_smaller_distance_inside_the_window():
    assert sizing_table.margin([1.036, 0.950]) == pytest.approx(0.050)
    assert sizing_table.margin([1.129, 0.991]) == pytest.approx(-0.029)


def test_delay_error_keeps_the_sign_of_the_larger_error():
    runs = sizing_table.parse(LOG)
    error = sizing_table.delay_error_pct(runs["nand1_own"], runs["s2_pw100_pl15_nw42_nl18"])
    assert error == pytest.approx(-15.0)


def test_offsets_read_the_drawn_size():
    tt = {sizing_table.DRAWN: {"tp_ratio": 1.024}}
    ss = {sizing_table.DRAWN: {"tp_ratio": 0.902}}
    shift = sizing_table.offsets(tt, ss)
    assert shift["tt"] == pytest.approx(0.012)
    assert shift["ss"] == pytest.approx(0.048)


def test_size_label():
    assert sizing_table.size_label("s3_pw90_pl15_nw42_nl18") == "0.90/0.15  0.42/0.18"
    assert sizing_table.size_label("lvt_pw42_pl35_nw42_nl18") == "0.42/0.35  0.42/0.18"
    assert sizing_table.size_label("lvt_pw42_pl35_nw42_nl18_nb65") == "0.42/0.35  0.42/0.18 0.65"
    assert sizing_table.size_label("lvt_pw42_pl35_nw42_nl18_nb") == "lvt_pw42_pl35_nw42_nl18_nb"
