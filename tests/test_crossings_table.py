# ----------------------------------------------------------------------------
# test_crossings_table.py   crossing record from signoff sim lines
# ----------------------------------------------------------------------------
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("table", os.path.join(ROOT, "signoff/outside/table.py"))
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

LOG = """\
tc x_fs_hot vdd=1.62: tc_ppm=9.5, box_mv=0.8
tc x_fs_hot vdd=1.98: tc_ppm=11.25, box_mv=0.9
tc tt mismatch: tc_ppm=9..10(sigma 1)
row ref_tc, met on the schematic: 11.25 ppm/C (at most 120) at x_fs_hot vdd=1.98
vref tt: vref_mv=1240
"""


def test_rows_keep_corner_condition_and_figures_of_their_bench_alone():
    rows = table.parse(LOG, "tc")
    assert rows == [("x_fs_hot", "vdd=1.62", {"tc_ppm": "9.5", "box_mv": "0.8"}),
                    ("x_fs_hot", "vdd=1.98", {"tc_ppm": "11.25", "box_mv": "0.9"})]


def test_a_figure_missing_from_a_row_is_shown_as_no_value():
    text = table.table(table.parse(LOG, "tc"), "tc")
    assert "11.25" in text and "no value" in text


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        table.parse("loop tt: phase_margin_deg 45\n", "loop")


def test_a_sampled_bench_shows_the_range_over_its_samples():
    text = "offset x_sf_cold mismatch: offset_p_sigma_mv=2.4..3.1(sigma 0.5), offset_p_draws=16\n" \
           "offset x_sf_cold: offset_p_sigma_mv=0\n"
    assert table.parse(text, "offset") == [("x_sf_cold", "mismatch", {"offset_p_sigma_mv": "2.4..3.1",
                                                                      "offset_p_draws": "16"})]


def test_the_wake_case_shows_its_decisions_and_overdrive():
    text = "wake_latch g_ff_lv_hot_rchigh: errors_p=0, errors_n=0, wake_errors=0, overdrive_min_mv=5.9, " \
           "tap_error_max_mv=1.6, step_mv=7.5, step_lsb=0.2, vtop_full_mv=1204\n"
    shown = table.table(table.parse(text, "wake_latch"), "wake_latch")
    assert "g_ff_lv_hot_rchigh" in shown and "5.9" in shown and "step_lsb" not in shown
