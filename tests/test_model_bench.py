# ----------------------------------------------------------------------------
# test_model_bench.py   model bench parsers, fits and decks
# ----------------------------------------------------------------------------
import json
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench, blocks, converter, equations
from model.blocks import MeasureError

CASES = os.path.join(ROOT, "tests", "cases", "model_bench")
RECORDED = os.path.join(CASES, "tt")
TEMP_C = 27.0
VDD = 1.8


@pytest.fixture
def recorded(tmp_path):
    """A copy of the recorded tt outputs that a test may damage."""
    folder = tmp_path / "run"
    shutil.copytree(RECORDED, folder)
    return str(folder)


def garble(path, old, new):
    with open(path) as handle:
        text = handle.read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))


# ---- Recorded run in, parameters out ------------------------------------------

def test_recorded_run_gives_a_parameter_set_that_the_model_accepts():
    fits = bench.fit_folder(RECORDED, TEMP_C, VDD)
    params = bench.parameter_set("tt", TEMP_C, VDD, fits)
    assert converter.check(params) is params
    assert abs(converter.predict_vtop(params) - params["vtop_transistor_v"]) < 2e-3
    share, details = converter.fine_dnl_yield(params, draws=2000, seed=1)
    assert 0.95 <= share <= 1
    assert details["draws"] == 2000


def test_recorded_parameters_match_the_recorded_figures():
    with open(os.path.join(CASES, "tt_expected.json")) as handle:
        expected = json.load(handle)
    params = bench.parameter_set("tt", TEMP_C, VDD, bench.fit_folder(RECORDED, TEMP_C, VDD))
    for name, value in expected.items():
        assert params[name] == pytest.approx(value, rel=1e-9, abs=1e-15), name


def test_a_selector_on_the_next_tap_fails_the_yield():
    params = bench.parameter_set("tt", TEMP_C, VDD, bench.fit_folder(RECORDED, TEMP_C, VDD))
    share, _ = converter.fine_dnl_yield(params, draws=4000, seed=1)
    slipped = dict(params)
    slipped["tap_fraction_fine"] = list(params["tap_fraction_fine"])
    slipped["tap_fraction_fine"][6] += 1.0 / 32
    slipped_share, _ = converter.fine_dnl_yield(slipped, draws=4000, seed=1)
    assert share >= 0.95 > slipped_share


# ---- Core -----------------------------------------------------------------------

def test_core_fit_interpolates_vref_and_takes_the_local_slope():
    sweep = {"time": [0.0, 5.0, 10.0, 15.0, 20.0, 25.0, 30.0],
             "v(vref)": [1.2 + 1e-5 * t + 1e-7 * t * t for t in (0, 5, 10, 15, 20, 25, 30)]}
    fitted = blocks.fit_core({"v(vref)": 1.2, "i(vib)": 2e-8}, sweep, 27.0)
    assert fitted["vref_slope_v_per_c"] == pytest.approx(1e-5 + 2e-7 * 27.0, rel=1e-6)
    between = [1.2 + 1e-5 * t + 1e-7 * t * t for t in (25, 30)]
    assert fitted["vref_v"] == pytest.approx(between[0] + (between[1] - between[0]) * 2 / 5, rel=1e-12)
    assert fitted["ibias_a"] == 2e-8


def test_recorded_core_fit_agrees_with_its_operating_point():
    fitted = bench.fit_core(RECORDED, TEMP_C)
    assert abs(fitted["vref_v"] - fitted["vref_op_v"]) < 50e-6
    assert 1e-9 < fitted["ibias_a"] < 1e-6


def test_core_fit_refuses_a_temperature_outside_the_sweep():
    sweep = {"time": [0.0, 5.0, 10.0], "v(vref)": [1.2, 1.2, 1.2]}
    with pytest.raises(MeasureError, match="outside the sweep"):
        blocks.fit_core({"v(vref)": 1.2, "i(vib)": 2e-8}, sweep, 27.0)


def test_core_fit_refuses_a_reversed_bias_current():
    sweep = {"time": [0.0, 5.0, 10.0], "v(vref)": [1.2, 1.2, 1.2]}
    with pytest.raises(MeasureError, match="ibias"):
        blocks.fit_core({"v(vref)": 1.2, "i(vib)": -2e-8}, sweep, 5.0)


# ---- Buffer, ladder, noise ----------------------------------------------------------

def test_buffer_fit_takes_each_offset_against_its_own_core():
    point = {"v(ref0)": 1.24, "v(out0)": 1.2405, "v(nref)": 1.241, "v(ntop)": 1.2295, "i(vlad)": 0.6e-6}
    fitted = blocks.fit_buffer(point)
    assert fitted["vos_buf_v"] == pytest.approx(0.5e-3)
    assert fitted["rout_buf_ohm"] == pytest.approx(20e3)
    assert fitted["load_a"] == 0.6e-6


def test_buffer_fit_refuses_a_ladder_that_draws_no_current():
    point = {"v(ref0)": 1.24, "v(out0)": 1.2405, "v(nref)": 1.241, "v(ntop)": 1.2295, "i(vlad)": -0.6e-6}
    with pytest.raises(MeasureError, match="ladder current"):
        blocks.fit_buffer(point)


def test_buffer_deck_drives_each_buffer_from_its_own_core():
    """No ideal source stands in for the core, the ladder or a tap level."""
    with open(os.path.join(ROOT, "model", "decks", "buffer.sp")) as handle:
        lines = handle.read().split(".control")[0].splitlines()[1:]
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += line[1:].split()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.split())
    cores = {(card[3], card[6]) for card in cards if card[-1] == "bg_core"}
    buffers = [card for card in cards if card[-1] == "ref_buf"]
    assert len(cores) == len(buffers) == 2
    assert {(card[4], card[7]) for card in buffers} == cores
    assert {card[3] for card in cards if card[-1] == "bg_startup"} == {vref for vref, _ in cores}
    assert not [card for card in cards if card[0][0].lower() in "ibefgh"]
    supplies_and_probes = (["{vdd}"], ["dc", "{vdd}", "ac", "1"], ["0"], ["dc", "0", "ac", "1"])
    for card in cards:
        if card[0][0].lower() == "v":
            assert card[3:] in supplies_and_probes, card
    ladders = [card for card in cards if card[-1] == "ladder"]
    assert len(ladders) == 1 and ["vlad", "ntop", ladders[0][3], "0"] in cards
    assert "_fit" not in "\n".join(lines)


def test_ladder_fit_takes_fractions_through_the_selectors():
    point = {"v(topf)": 1.2, "i(vtopf)": -0.6e-6, "v(toph)": 1.2, "i(vtoph)": -0.6e-6}
    for k in range(1, 16):
        point[f"v(f{k})"] = 1.2 * 2 * k / 32
        point[f"v(h{k})"] = 1.2 * (16 + k) / 32
    fitted = blocks.fit_ladder(point)
    assert fitted["r_ladder_ohm"] == pytest.approx(2e6)
    assert fitted["tap_fraction_full"][0] == pytest.approx(1 / 16)
    assert fitted["tap_fraction_fine"][14] == pytest.approx(31 / 32)


def test_segment_fit_recovers_a_known_sigma():
    random = np.random.default_rng(5)
    sigma = 2e-3
    resistances = 1 + sigma * random.standard_normal((400, 32))
    errors = resistances / resistances.sum(axis=1, keepdims=True) * 32 - 1
    fitted = blocks.fit_segments(errors)
    assert fitted["segment_sigma"] == pytest.approx(sigma, rel=0.05)
    assert fitted["segment_draws"] == 400


def test_segment_fit_refuses_ladders_without_mismatch():
    with pytest.raises(MeasureError, match="mismatch was off"):
        blocks.fit_segments(np.zeros((8, 32)))


def test_corner_frequency_of_a_single_pole():
    frequency = np.logspace(3, 9, 121)
    gain = 10 / np.sqrt(1 + (frequency / 1.3e6) ** 2)
    wave = {"time": list(frequency), "gain_p": list(gain)}
    assert blocks.corner_frequency(wave, "gain_p") == pytest.approx(1.3e6, rel=0.01)
    assert equations.noise_bandwidth(1.3e6) == pytest.approx(math.pi / 2 * 1.3e6)


def test_corner_frequency_refuses_a_flat_response():
    wave = {"time": [1e3, 1e6, 1e9], "gain_p": [5.0, 5.0, 5.0]}
    with pytest.raises(MeasureError, match="within 3 dB"):
        blocks.corner_frequency(wave, "gain_p")


def test_noise_density_is_squared_and_refuses_a_negative_value():
    frequency, density = blocks.noise_density({"time": [1.0, 10.0], "onoise_spectrum": [2e-6, 1e-6]})
    assert list(density) == pytest.approx([4e-12, 1e-12])
    with pytest.raises(MeasureError):
        blocks.noise_density({"time": [1.0, 10.0], "onoise_spectrum": [2e-6, -1e-6]})


# ---- Comparators ----------------------------------------------------------------------

def test_recorded_offsets_differ_between_draws(capsys):
    fitted = bench.fit_folder(RECORDED, TEMP_C, VDD)["offsets"]
    assert fitted["offset_p_draws"] == 16 and fitted["offset_n_draws"] == 16
    assert fitted["offset_p_sigma_v"] > 0 and fitted["offset_n_sigma_v"] > 0
    assert "comp_p offsets (mV):" in capsys.readouterr().out


def search_plan(offsets_p, offsets_n, span=64e-3, strobes=6):
    """Plan lines of ideal comparators searched as benches/offset.sp searches them."""
    plan = {"search": [[span, strobes]]}
    for side, offsets in (("p", offsets_p), ("n", offsets_n)):
        plan[f"tap_{side}"], plan[f"step_{side}"] = [], []
        for instance, offset in enumerate(offsets, start=1):
            tap = 0.7 + 0.01 * instance
            plan[f"tap_{side}"].append([instance, tap])
            low, high = -span / 2, span / 2
            for strobe in range(1, strobes + 1):
                middle = (low + high) / 2
                above = middle > offset
                plan[f"step_{side}"].append([strobe, instance, tap + middle, VDD if above else 0.0])
                low, high = (low, middle) if above else (middle, high)
    return plan


def test_offsets_are_fitted_from_the_searches():
    offsets = [(k - 7.5) * 1e-3 for k in range(16)]
    fitted = blocks.fit_offsets(search_plan(offsets, offsets[::-1]), VDD)
    assert fitted["offset_p_mean_v"] == pytest.approx(0.0, abs=1e-12)
    assert fitted["offset_p_sigma_v"] == pytest.approx(np.std(offsets, ddof=1))
    assert fitted["offset_n_draws"] == 16


def test_offsets_refuse_equal_draws():
    with pytest.raises(MeasureError, match="comp_n draw has the same offset"):
        blocks.fit_offsets(search_plan([(k - 7.5) * 1e-3 for k in range(16)], [0.5e-3] * 16), VDD)


def test_recorded_kick_is_bank_minus_alone():
    fitted = bench.fit_folder(RECORDED, TEMP_C, VDD)["kick"]
    assert abs(fitted["kick_p_v"]) <= 4e-3 and abs(fitted["kick_n_v"]) <= 4e-3


# ---- Missing and garbled outputs -------------------------------------------------

@pytest.mark.parametrize("name", ["core_op.txt", "core_temp.txt", "core_noise.txt", "ladder_op.txt",
                                  "ladder_mm_3.txt", "buffer_op.txt", "buffer_ac.txt", "buffer_noise.txt",
                                  "offset_plan.txt", "kick_plan.txt", "kick_wave_n.txt", "vtop_op.txt"])
def test_a_missing_output_raises(recorded, name):
    os.remove(os.path.join(recorded, name))
    with pytest.raises(MeasureError, match="missing"):
        bench.fit_folder(recorded, TEMP_C, VDD)


@pytest.mark.parametrize("name", ["core_op.txt", "ladder_op.txt", "ladder_mm_1.txt", "buffer_op.txt",
                                  "vtop_op.txt", "core_temp.txt", "buffer_noise.txt"])
def test_a_garbled_number_raises(recorded, name):
    garble(os.path.join(recorded, name), "e+00", "e+0x")
    with pytest.raises(MeasureError):
        bench.fit_folder(recorded, TEMP_C, VDD)


def test_a_renamed_column_raises(recorded):
    garble(os.path.join(recorded, "buffer_op.txt"), "v(ntop)", "v(ntox)")
    with pytest.raises(MeasureError, match=r"no v\(ntop\)"):
        bench.fit_folder(recorded, TEMP_C, VDD)


def test_a_cut_search_raises(recorded):
    path = os.path.join(recorded, "kick_plan.txt")
    lines = open(path).read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(line for line in lines if not line.startswith("step_bn 3 ")) + "\n")
    with pytest.raises(MeasureError, match="strobes"):
        bench.fit_folder(recorded, TEMP_C, VDD)


def test_an_empty_noise_file_raises(recorded):
    open(os.path.join(recorded, "core_noise.txt"), "w").close()
    with pytest.raises(MeasureError):
        bench.fit_folder(recorded, TEMP_C, VDD)


# ---- Decks and logs ------------------------------------------------------------------

def test_compose_puts_the_seed_before_the_header_and_mismatch_after():
    text = "title\nr1 a 0 1k\n.end\n"
    deck = blocks.compose(text, "/h.spice", "/n.spice", ["/k.spice"], {"vtop_ladder": 1.18}, mismatch_seed=7)
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert lines[1] == ".option seed=7"
    assert lines[2] == ".include /h.spice"
    assert lines[3] == ".param mc_mm_switch=1"
    assert lines[4].startswith(".param model_spare0=0 ") and lines[4].endswith("model_spare99=0")
    assert lines[5:8] == [".include /n.spice", ".include /k.spice", ".param vtop_ladder = 1.18"]
    assert lines[8:] == ["r1 a 0 1k", ".end"]


def test_compose_without_mismatch_adds_no_seed_or_switch():
    deck = blocks.compose("title\n.end\n", "/h.spice", "/n.spice")
    assert "seed" not in deck and "mc_mm_switch" not in deck


def test_compose_refuses_a_deck_without_a_title_line():
    with pytest.raises(MeasureError, match="title"):
        blocks.compose("* comment first\n.end\n", "/h", "/n")


def test_cell_includes_are_dropped_and_others_made_absolute():
    text = "t\n.include cells/comp_p.spice\n.include cells/backuprailgauge.spice\n.end\n"
    kept = blocks.without_cell_includes(text, bench.CELLS, root="/repo")
    assert "comp_p.spice" not in kept
    assert ".include /repo/cells/backuprailgauge.spice" in kept


def test_the_kick_search_is_cut_down_from_the_bench():
    with open(os.path.join(ROOT, "benches", "kick.sp")) as handle:
        text = handle.read()
    cut = blocks.set_control_value(blocks.set_control_value(text, "span", "8e-3"), "strobes", "3")
    assert "let span = 8e-3" in cut and "let strobes = 3" in cut
    with pytest.raises(MeasureError, match="not one"):
        blocks.set_control_value(text, "nothing_of_that_name", "1")


def test_kit_cells_are_taken_from_the_library(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 a b c d e\n.ends\n"
                       ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\nX0 y a c d e\n.ends\n")
    cells = blocks.kit_cells("x1 a 0 0 v v y sky130_fd_sc_hd__buf_2\n", str(library))
    assert cells.startswith(".subckt sky130_fd_sc_hd__buf_2") and "inv_2" not in cells
    with pytest.raises(MeasureError, match="no subcircuit"):
        blocks.kit_cells("x1 a 0 0 v v y sky130_fd_sc_hd__buf_8\n", str(library))
    assert blocks.kit_cells("r1 a 0 1k\n", str(tmp_path / "nokit.spice")) == ""


def test_log_problems_find_errors_and_pass_notes():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1e-9\nError: no such vector v(x)\n")
    assert blocks.log_problems(log) == ["doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                        "Error: no such vector v(x)"]
    assert blocks.log_problems("Note: Dynamic gmin stepping completed\n") == []
    assert blocks.fell_back_to_transient("Note: Transient op started\n")


def test_every_own_deck_has_a_title_line_and_one_thread():
    for name in ("core", "ladder", "ladder_mm", "buffer", "vtop"):
        with open(os.path.join(ROOT, "model", "decks", f"{name}.sp")) as handle:
            text = handle.read()
        assert text.startswith("model "), name
        assert "set num_threads=1" in text, name
        assert ".include cells/" not in text.replace(".include cells/backuprailgauge.spice", ""), name


def test_noise_decks_avoid_klu():
    for name in ("core", "buffer"):
        with open(os.path.join(ROOT, "model", "decks", f"{name}.sp")) as handle:
            assert "klu" not in handle.read().lower(), name


def test_bench_settings_refuse_a_missing_or_bad_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        bench.setting("SIGNOFF_DIR")
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(MeasureError, match="not a number"):
        bench.number_setting("SIGNOFF_TEMP")
    monkeypatch.setenv("MODEL_BENCH_JOBS", "4")
    with pytest.raises(MeasureError, match="MODEL_BENCH_JOBS"):
        bench.jobs()
