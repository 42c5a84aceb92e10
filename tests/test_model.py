import importlib.util
import io
import math
import re
import subprocess
from dataclasses import replace
import sys
from pathlib import Path

import numpy as np
import pytest

from powtick import model, spice

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def simple_part(load=(1000.0, 1000.0), cap=100e-15, delay=2.0, **drift):
    return model.Part(load_ohm=np.array(load), node_farad=np.full((2, 32, 16), cap),
                      delay_shape=np.full((2, 32), delay), **drift)


CORNER_VALUES = {
    "tt": dict(temp=27, vdd=1.8, load_ohm=1780, node_farad_low=480e-15, node_farad_high=430e-15,
               flat_share=0.105),
    "ss": dict(temp=-40, vdd=1.62, load_ohm=1950, node_farad_low=520e-15, node_farad_high=470e-15,
               flat_share=0.15),
    "ff": dict(temp=125, vdd=1.98, load_ohm=1650, node_farad_low=440e-15, node_farad_high=400e-15,
               flat_share=0.08),
}


def table_rows(**changes):
    rows = []
    for corner, own in CORNER_VALUES.items():
        values = {"load_tc1": 4.3e-4, "load_tc2": 1.0e-6, "unit_farad": 2.9e-15,
                  "fine_bend_low": 0.004, "fine_bend_high": 0.006,
                  "shape_0": 0.5, "shape_1": 0.6, "shape_2": 0.0, "shape_3": 1.0, "shape_4": 0.0,
                  "gain_exponent": 0.7, "supply_coeff": 0.05, "unit_current_sigma": 0.02,
                  "bank_unit_sigma": 0.004, "load_sigma": 0.003, "bias_current_sigma": 0.01,
                  "noise_current": 1e-23,
                  "jitter_ps": 0.2, **own}
        values.update(changes.get(corner, {}))
        rows += [(corner, name, value, "test run") for name, value in values.items()]
    return rows


@pytest.fixture
def table_file(tmp_path):
    path = tmp_path / "params.csv"
    model.write_table(path, table_rows(), "tests/test_model.py")
    return path


# EQUATIONS

def test_frequency_of_two_equal_stages_is_a_quarter_delay():
    # t_d = 1000 Ohm * 100 fF * 2 = 200 ps, so f = 1 / 800 ps
    frequencies = model.code_frequencies(simple_part())
    assert frequencies.shape == (512,)
    assert frequencies == pytest.approx(np.full(512, 1.25e9), rel=1e-12)


def test_unequal_stages_add_their_delays():
    # 200 ps and 400 ps give a half period of 600 ps
    part = simple_part(load=(1000.0, 2000.0))
    assert model.code_frequencies(part)[0] == pytest.approx(1 / 1.2e-9, rel=1e-12)


def test_fine_index_runs_fastest_in_the_code():
    cap = np.tile(100e-15 * (1 + 0.01 * np.arange(16)), (2, 32, 1))
    delay = np.tile(2.0 * (1 + 0.1 * np.arange(32)), (2, 1))
    part = model.Part(load_ohm=np.array([1000.0, 1000.0]), node_farad=cap, delay_shape=delay)
    frequencies = model.code_frequencies(part)
    assert frequencies[1] / frequencies[0] == pytest.approx(1 / 1.01)
    assert frequencies[16] / frequencies[0] == pytest.approx(1 / 1.1)
    assert np.all(np.diff(frequencies[:16]) < 0)


def test_latch_share_follows_the_circuit():
    assert model.code_share(0) == pytest.approx(0.375)
    assert model.code_share(31) == pytest.approx(94 / 168)
    shares = model.shares_from_units(63, 74, model.COARSE_BIT_UNITS)
    assert shares == pytest.approx(model.code_share(np.arange(32)))


def test_a_stronger_bit_moves_only_its_codes():
    shares = model.shares_from_units(63, 74, [1, 2, 4, 8, 17])
    nominal = model.code_share(np.arange(32))
    assert shares[15] < nominal[15]
    assert shares[16] > nominal[16]


def test_node_capacitance_counts_binary_units():
    caps = model.node_capacitance(100e-15, 3e-15)
    assert caps[0] == pytest.approx(100e-15)
    assert caps[5] == pytest.approx(115e-15)
    assert caps[15] == pytest.approx(145e-15)


def test_fine_bend_takes_effect_away_from_the_top_units():
    caps = model.node_capacitance(100e-15, 3e-15, bend=0.01)
    assert caps[10] == pytest.approx(100e-15 + 30e-15 * 0.9)
    assert caps[15] == pytest.approx(100e-15 + 45e-15 * 0.85)


def test_share_line_passes_through_both_fits():
    low, high = (model.code_share(code) for code in model.FINE_FIT_COARSE)
    assert model.share_line(low, 4.0, 2.0) == pytest.approx(4.0)
    assert model.share_line(high, 4.0, 2.0) == pytest.approx(2.0)
    assert model.share_line((low + high) / 2, 4.0, 2.0) == pytest.approx(3.0)


def test_drift_is_one_at_the_trim_point_and_hot_is_slower_on_the_loads_alone():
    part = simple_part(load_tc1=1e-3)
    reference = model.code_frequencies(part)[100]
    assert model.code_frequencies(part, 27.0, 1.8)[100] == pytest.approx(reference)
    assert model.code_frequencies(part, 127.0, 1.8)[100] == pytest.approx(reference / 1.1)
    assert model.code_frequencies(part, -73.0, 1.8)[100] == pytest.approx(reference / 0.9)


def test_supply_term_is_linear_about_1v8():
    part = simple_part(supply_coeff=0.05)
    reference = model.code_frequencies(part)[7]
    assert model.code_frequencies(part, 27.0, 1.98)[7] == pytest.approx(reference * 1.009)
    assert model.code_frequencies(part, 27.0, 1.62)[7] == pytest.approx(reference * 0.991)


def test_flat_share_speeds_up_the_hot_end():
    # the gross current rises as T/R while the flat part stays, so the gain rises when hot
    plain = simple_part(load_tc1=5e-4)
    shared = simple_part(load_tc1=5e-4, flat_share=0.1, gain_exponent=1.0)
    hot_plain = model.code_frequencies(plain, 125.0)[0] / model.code_frequencies(plain)[0]
    hot_shared = model.code_frequencies(shared, 125.0)[0] / model.code_frequencies(shared)[0]
    ratio = model.load_ratio(125.0, 5e-4, 0)
    share_hot = 0.1 * 300.15 / 398.15 * ratio
    assert hot_shared / hot_plain == pytest.approx((1 - share_hot) / 0.9)
    assert hot_shared > hot_plain


def test_bad_part_and_conditions_fail():
    with pytest.raises(model.ModelError):
        simple_part(load=(1000.0, -1.0))
    with pytest.raises(model.ModelError):
        model.Part(load_ohm=np.ones(2), node_farad=np.ones((2, 16)), delay_shape=np.ones((2, 32)))
    with pytest.raises(model.ModelError):
        model.code_frequencies(simple_part(), 27.0, 0.0)
    with pytest.raises(model.ModelError):
        model.code_frequencies("part")


# SYNTHETIC PARTS

def test_synthetic_part_has_its_fastest_code_and_steps():
    part = model.synthetic_part(334e6, 4.5, 0.43)
    frequencies = model.code_frequencies(part)
    assert frequencies[0] == pytest.approx(334e6)
    assert 100 * (frequencies[16] - frequencies[32]) / frequencies[16] == pytest.approx(4.5)
    assert 100 * (frequencies[20] - frequencies[21]) / frequencies[20] == pytest.approx(0.43)
    assert model.code_frequencies(part, 125.0, 1.62) == pytest.approx(frequencies)


def test_synthetic_part_puts_the_best_code_at_either_end():
    low = model.synthetic_part(256e6, 2.0, 0.6)
    assert model.best_code(model.code_frequencies(low)) == 0
    fastest = 256e6 / (0.98 ** 31 * 0.994 ** 15)
    high = model.synthetic_part(fastest, 2.0, 0.6)
    assert model.best_code(model.code_frequencies(high)) == 511


@pytest.mark.parametrize("args", [(0, 2, 0.5), (256e6, -1, 0.5), (256e6, 2, 100), (math.nan, 2, 0.5)])
def test_synthetic_part_refuses_bad_numbers(args):
    with pytest.raises(model.ModelError):
        model.synthetic_part(*args)


# SEARCH

class FixedPhase:
    def __init__(self, phase=0.5):
        self.phase = phase

    def uniform(self):
        return self.phase


def test_window_count_quantizes_with_its_phase():
    assert model.window_count(256e6, 0.0) == 1024
    assert model.window_count(256e6, 0.999) == 1024
    assert model.window_count(256.2e6, 0.0) == 1024
    assert model.window_count(256.2e6, 0.5) == 1025
    assert model.window_count(255.9e6, 0.0) == 1023


def test_part_exactly_on_a_code_lands_with_zero_error():
    # code 10,5 at exactly 256 MHz; the fine range stays inside one coarse step
    fastest = 256e6 / ((1 - 0.045) ** 10 * (1 - 0.0025) ** 5)
    part = model.synthetic_part(fastest, 4.5, 0.25)
    frequencies = model.code_frequencies(part)
    assert frequencies[10 * 16 + 5] == pytest.approx(256e6, rel=1e-12)
    outcome = model.trim_part(part, np.random.default_rng(3))
    assert outcome.code == 10 * 16 + 5
    assert outcome.trim_error_pct == pytest.approx(0, abs=1e-9)
    assert outcome.drift_pct == pytest.approx(0, abs=1e-9)


def test_search_order_is_msb_first_then_untried_neighbours():
    frequencies = 300e6 * 0.997 ** np.arange(512)
    code, counted = model.search(frequencies, FixedPhase())
    trials = list(counted)
    assert trials[:9] == [256, 128, 64, 32, 48, 56, 52, 54, 53]
    assert trials[9:] == [51]
    assert code == model.best_code(frequencies) == 53


def test_search_keeps_the_nearly_exact_last_trial():
    # FINE 4 at +0.55% and FINE 5 at -0.05% at coarse 8: the fine trials 8, 4, 6, 5 end at 4
    codes = np.arange(512)
    frequencies = 256e6 * 0.9995 / 0.994 ** 5 * 0.955 ** (codes // 16 - 8) * 0.994 ** (codes % 16)
    code, counted = model.search(frequencies, FixedPhase(0.0))
    assert list(counted)[5:9] == [136, 132, 134, 133]
    assert 131 in counted
    assert code == 133


def test_search_ties_go_to_the_first_counted():
    # 256 counts 1025 first, its neighbour 255 counts 1023 later
    frequencies = np.full(512, 100e6)
    frequencies[256] = 256.25e6
    frequencies[255] = 255.75e6
    code, counted = model.search(frequencies, FixedPhase(0.0))
    assert counted[256] == 1025 and counted[255] == 1023
    assert list(counted).index(256) < list(counted).index(255)
    assert code == 256


def test_search_saturates_at_both_ends():
    fast = 1e9 * 0.999 ** np.arange(512)
    code, counted = model.search(fast, FixedPhase())
    assert code == 511 and max(counted) == 511
    slow = 1e8 * 0.99 ** np.arange(512)
    code, counted = model.search(slow, FixedPhase())
    assert code == 0 and 0 in counted


def test_best_code_in_both_orders():
    assert model.best_code(np.array([255e6, 258e6] + [0.0] * 510)) == 0
    assert model.best_code(np.array([258e6, 255e6] + [0.0] * 510)) == 1


def test_worst_parts_in_both_orders():
    part = simple_part()
    low = model.Outcome(part, 0, 0.1, 2.0, (27.0, 1.8))
    high = model.Outcome(part, 1, 0.4, 1.0, (27.0, 1.8))
    assert model.worst_parts([low, high], lambda item: item.trim_error_pct, 1) == [high]
    assert model.worst_parts([high, low], lambda item: item.trim_error_pct, 1) == [high]
    assert model.worst_parts([low, high], lambda item: item.drift_pct, 1) == [low]
    assert model.worst_parts([high, low], lambda item: item.drift_pct, 1) == [low]


def test_drift_takes_the_worst_point_in_either_direction():
    hot_slow = simple_part(load_tc1=1e-3)
    outcome = model.trim_part(hot_slow, np.random.default_rng(1))
    assert outcome.drift_point[0] == 125.0
    cold_fast = simple_part(load_tc1=-1e-3)
    outcome = model.trim_part(cold_fast, np.random.default_rng(1))
    assert outcome.drift_point[0] == 125.0
    assert outcome.drift_pct == pytest.approx(100 * (1 / (1 - 0.098) - 1))


# FITS

def test_fit_load_recovers_a_quadratic():
    temps = np.array([-40.0, 42.5, 125.0])
    ohms = 1780 * model.load_ratio(temps, 4.3e-4, 1.0e-6)
    load, tc1, tc2 = model.fit_load(temps, ohms)
    assert (load, tc1, tc2) == pytest.approx((1780, 4.3e-4, 1.0e-6), rel=1e-9)


def test_fit_node_recovers_c0_and_bend():
    # C_0 = 450 fF, 2.8 fF units, bend 0.005 per unit
    caps = model.node_capacitance(450e-15, 2.8e-15, 0.005)
    frequencies = 1 / caps
    node, bend = model.fit_node(frequencies[0], frequencies[8], frequencies[15], 2.8e-15)
    assert node == pytest.approx(450e-15)
    assert bend == pytest.approx(0.005)
    straight = 1 / model.node_capacitance(450e-15, 2.8e-15)
    assert model.fit_node(straight[0], straight[8], straight[15], 2.8e-15)[1] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("frequencies", [(200e6, 210e6, 190e6), (200e6, 190e6, 195e6),
                                         (200e6, 190e6, math.nan)])
def test_fit_node_refuses_a_fine_law_that_does_not_fall(frequencies):
    with pytest.raises(model.ModelError):
        model.fit_node(*frequencies, 2.8e-15)


def test_fit_shape_recovers_its_polynomial_and_residual():
    coarse = np.array([0, 6, 12, 18, 25, 31])
    coefficients = [0.4, 0.7, -0.2, 1.5, -0.8]
    delay = model.shape(coefficients, model.code_share(coarse))
    frequencies = 1 / (4 * 1800 * 180e-15 * delay)
    fitted, residual = model.fit_shape(coarse, frequencies, 1800, 180e-15)
    assert fitted == pytest.approx(coefficients, rel=1e-6)
    assert residual < 1e-6
    bent = frequencies.copy()
    bent[2] *= 1.01
    assert model.fit_shape(coarse, bent, 1800, 180e-15)[1] > 0.2


def test_fit_supply_slope_and_sign():
    assert model.fit_supply([1.62, 1.98], [99e6, 101e6]) == pytest.approx(2 / 0.36 / 100)
    assert model.fit_supply([1.98, 1.62], [99e6, 101e6]) == pytest.approx(-2 / 0.36 / 100)
    with pytest.raises(model.ModelError):
        model.fit_supply([1.8, 1.8], [99e6, 101e6])


def test_fit_gain_exponent_recovers_its_exponent():
    part = simple_part(load_tc1=5e-4, load_tc2=1e-6, flat_share=0.1, gain_exponent=0.8)
    temps = [-40.0, 125.0]
    frequencies = [model.code_frequencies(part, temp)[0] for temp in temps]
    exponent, residual = model.fit_gain_exponent(
        temps, frequencies, 27.0, model.code_frequencies(part)[0], 5e-4, 1e-6, 0.1)
    assert exponent == pytest.approx(0.8, rel=1e-9)
    assert residual < 1e-9


def test_fit_gain_exponent_from_another_corner_temperature():
    part = simple_part(load_tc1=5e-4, flat_share=0.1, gain_exponent=0.6)
    share_cold = float(model.flat_share_at(0.1, -40.0, 5e-4, 0.0))
    frequencies = [model.code_frequencies(part, temp)[0] for temp in (27.0, 125.0)]
    exponent, _ = model.fit_gain_exponent([27.0, 125.0], frequencies, -40.0,
                                          model.code_frequencies(part, -40.0)[0], 5e-4, 0.0, share_cold)
    assert exponent == pytest.approx(0.6, rel=1e-9)


def test_flat_share_of_the_bias():
    # 2 reference units of 0.625 uA against 9 unit sources of 1.18 uA
    assert model.flat_share(1.18e-6, 0.625e-6, 2, 9) == pytest.approx(1.25 / (10.62 + 1.25))
    with pytest.raises(model.ModelError):
        model.flat_share(0.0, 0.625e-6, 2, 9)


def test_unit_sigma_pools_groups_by_their_size():
    rng = np.random.default_rng(5)
    groups = [(units, units * (1 + 0.02 / math.sqrt(units) * rng.standard_normal(4000)))
              for units in (1, 4, 16)]
    assert model.unit_sigma(groups) == pytest.approx(0.02, rel=0.05)
    with pytest.raises(model.ModelError):
        model.unit_sigma([(4, np.full(10, 4.0))])


def test_jitter_estimate_known_value():
    # sqrt(1e-22 * 4 ns / 2) / (50 fF * 1e9 V/s) = 0.283 ps
    jitter = model.jitter_estimate(1e-22, 4e-9, 100e-15, 1e9)
    assert jitter == pytest.approx(math.sqrt(2e-31) / 50e-6)
    assert model.jitter_estimate(4e-22, 4e-9, 100e-15, 1e9) == pytest.approx(2 * jitter)
    with pytest.raises(model.ModelError):
        model.jitter_estimate(-1e-22, 4e-9, 100e-15, 1e9)


# CORNERS AND TABLE

def test_referred_corner_reproduces_its_own_conditions(table_file):
    table = model.read_table(table_file)
    for corner, values in table.items():
        part = model.build_part(model.refer(values))
        frequencies = model.code_frequencies(part, values["temp"], values["vdd"])
        coefficients = [values[f"shape_{order}"] for order in range(model.SHAPE_ORDER + 1)]
        alpha = model.code_share(10)
        bend = model.share_line(alpha, values["fine_bend_low"], values["fine_bend_high"])
        node = model.share_line(alpha, values["node_farad_low"], values["node_farad_high"]) \
            + 3 * values["unit_farad"] * (1 - 3 * bend)
        direct = 1 / (4 * values["load_ohm"] * node * model.shape(coefficients, alpha))
        assert frequencies[10 * 16 + 3] == pytest.approx(direct, rel=1e-12), corner


def test_process_between_corners(table_file):
    corners = model.corner_values(model.read_table(table_file))
    assert model.between(corners, 0.0).load_ohm == pytest.approx(corners["tt"].load_ohm)
    assert model.between(corners, -1.0).load_ohm == pytest.approx(corners["ss"].load_ohm)
    assert model.between(corners, 1.0).load_ohm == pytest.approx(corners["ff"].load_ohm)
    middle = model.between(corners, 0.5).load_ohm
    assert middle == pytest.approx(math.sqrt(corners["tt"].load_ohm * corners["ff"].load_ohm))
    with pytest.raises(model.ModelError):
        model.between(corners, 1.5)


def test_draw_parts_is_repeatable_and_spread(table_file):
    first = model.draw_parts(20, 7, model.read_table(table_file))
    again = model.draw_parts(20, 7, model.read_table(table_file))
    assert [part.process for part in first] == [part.process for part in again]
    assert np.array_equal(first[3].delay_shape, again[3].delay_shape)
    assert not np.array_equal(first[3].delay_shape[0], first[3].delay_shape[1])
    with pytest.raises(model.ModelError):
        model.draw_parts(0, 7, model.read_table(table_file))


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("# generated by", "# written by"), "generator"),
    (lambda text: re.sub(r"^ss,load_ohm,.*\n", "", text, flags=re.MULTILINE), "lacks load_ohm"),
    (lambda text: re.sub(r"^(tt,node_farad_low),[^,]+,", r"\1,1.8e-13x,", text, flags=re.MULTILINE),
     "not a number"),
    (lambda text: re.sub(r"^(ff,load_ohm),[^,]+,", r"\1,-1650,", text, flags=re.MULTILINE),
     "out of range"),
    (lambda text: re.sub(r"^(tt,vdd,[^,]+),V,", r"\1,mV,", text, flags=re.MULTILINE), "expected 'V'"),
    (lambda text: text + "tt,vdd,1.8,V,again\n", "twice"),
    (lambda text: text + "xx,vdd,1.8,V,run\n", "unknown corner"),
    (lambda text: text + "tt,vdd,1.8\n", "fields"),
    (lambda text: re.sub(r"^(tt,vdd,[^,]+,V),.*$", r"\1,", text, flags=re.MULTILINE), "names no"),
])
def test_garbled_table_fails(table_file, edit, message):
    table_file.write_text(edit(table_file.read_text()))
    with pytest.raises(model.ModelError, match=message):
        model.read_table(table_file)


# CIRCUIT CONSTANTS AGAINST THE CELLS

def test_unit_counts_match_the_cells():
    steer = (ROOT / "cells/powtick_steer.spice").read_text()
    for name, count in [("XMFL", model.LATCH_FIXED_UNITS), ("XMFP", model.PAIR_FIXED_UNITS)]:
        assert re.search(rf"^{name} .* m={count} mult={count} ", steer, re.MULTILINE), name
    for bit, units in enumerate(model.COARSE_BIT_UNITS):
        line = re.search(rf"^XM{bit} .*$", steer, re.MULTILINE).group(0)
        drawn = int(re.search(r" m=(\d+)", line).group(1)) if " m=" in line else 1
        assert drawn == units, bit
    bank = (ROOT / "cells/powtick_capbank.spice").read_text()
    assert re.search(rf"^XCF .* m={model.BANK_FIXED_UNITS} mult={model.BANK_FIXED_UNITS}$", bank,
                     re.MULTILINE)
    for bit, units in enumerate(model.FINE_BIT_UNITS):
        assert len(re.findall(rf"^XC{bit}[A-Z] ", bank, re.MULTILINE)) == units, bit


# BENCH HELPERS

HEADER = ".param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1 \n.temp 27\n"


def test_sampled_header_switches_mismatch_on_with_its_seed():
    text = bench.sampled_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=17\n" in text
    assert "MC_MM_SWITCH=0" not in text


@pytest.mark.parametrize("header", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER.replace(".option seed=1 \n", ""),
                                    HEADER + ".param MC_MM_SWITCH=0\n"])
def test_sampled_header_needs_both_lines_once(header):
    with pytest.raises(spice.SpiceError):
        bench.sampled_header(header, 17)


def test_ring_schedule_windows_follow_each_other():
    windows = bench.ring_schedule()
    assert windows[0][1] == pytest.approx(bench.START)
    for before, after in zip(windows, windows[1:]):
        settle = bench.BIT4_SETTLE if (before[0] ^ after[0]) & 256 else bench.SETTLE
        assert after[1] == pytest.approx(before[2] + settle)
    codes = {code for code, _, _ in windows}
    assert {coarse * 16 for coarse in bench.FIT_COARSE} <= codes
    assert {coarse * 16 + fine for coarse in model.FINE_FIT_COARSE for fine in model.FINE_FIT_CODES} <= codes
    assert sum(bool((a[0] ^ b[0]) & 256) for a, b in zip(windows, windows[1:])) == 1


def test_fresh_points_cover_the_other_temperatures_and_supplies():
    assert bench.fresh_points(27.0, 1.8) == [(-40.0, 1.8), (125.0, 1.8), (27.0, 1.62), (27.0, 1.98)]
    assert bench.fresh_points(-40.0, 1.62) == [(27.0, 1.62), (125.0, 1.62), (-40.0, 1.98)]
    assert bench.fresh_points(125.0, 1.98) == [(-40.0, 1.98), (27.0, 1.98), (125.0, 1.62)]


def test_window_frequency_on_a_known_ring():
    time_axis = np.arange(0, 100e-9, 10e-12)
    ring = 0.3 * np.sin(2 * np.pi * 256e6 * time_axis)
    frequency, change = bench.window_frequency(time_axis, ring, 10e-9, 90e-9)
    assert frequency == pytest.approx(256e6, rel=1e-4)
    assert change < 0.01
    slope = bench.ring_slope(time_axis, ring, 10e-9)
    assert slope == pytest.approx(0.3 * 2 * np.pi * 256e6, rel=1e-3)


def sampled_log(copies=bench.COPIES, drop=None, bias_sigma=0.0):
    rng = np.random.default_rng(2)
    lines = []
    for copy in range(copies):
        lines.append(f"load {copy} {1780 * (1 + 0.003 * rng.standard_normal()):.6e}")
    # each copy's own bias scales all of its units alike
    biases = 1 + bias_sigma * rng.standard_normal(copies)
    for code in (0, 1, 2, 4, 8, 16):
        for copy in range(copies):
            unit = 1.18e-6 * biases[copy]
            latch = unit * (63 + code) * (1 + 0.002 * rng.standard_normal())
            pair = unit * (168 - 63 - code)
            lines.append(f"steer {code} {copy} {latch:.6e} {pair:.6e}")
    for code in (0, 1, 2, 4, 8):
        for copy in range(copies):
            lines.append(f"bank {code} {copy} {(130 + 3 * code * (1 + 0.004 * rng.standard_normal())) * 1e-15:.6e}")
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def test_read_sampled_gives_three_spreads():
    unit, bank, load = bench.read_sampled(sampled_log())
    assert 0 < unit < 0.1
    assert 0 < bank < 0.05
    assert load == pytest.approx(0.003, rel=0.5)


def test_bias_shift_stays_out_of_the_steer_groups():
    # a common 5% spread must neither enter the unit sigma nor hide the steer's own
    alone = bench.read_sampled(sampled_log(bias_sigma=0.0))
    shifted = bench.read_sampled(sampled_log(bias_sigma=0.05))
    assert shifted[0] == pytest.approx(alone[0], rel=0.05)


def bias_log(currents):
    return "".join(f"bias {copy} {value:.6e}\n" for copy, value in enumerate(currents))


def test_read_bias_sampled_on_known_currents():
    currents = 400e-6 * (1 + 0.01 * np.resize([1.0, -1.0], bench.COPIES))
    assert bench.read_bias_sampled(bias_log(currents)) == pytest.approx(0.01 * math.sqrt(24 / 23), rel=1e-6)
    with pytest.raises(spice.SpiceError):
        bench.read_bias_sampled(bias_log(currents[:-1]))
    with pytest.raises(spice.SpiceError):
        bench.read_bias_sampled(bias_log(currents).replace("bias 5 ", "bias 5 x"))


def test_common_sigma_of_known_samples():
    assert model.common_sigma([0.9, 1.0, 1.1]) == pytest.approx(0.1)
    assert model.common_sigma([1.1, 1.0, 0.9]) == pytest.approx(0.1)
    for bad in ([1.0, 1.0], [1.0, float("nan"), 1.0], [-1.0, -1.0, -2.0]):
        with pytest.raises(model.ModelError):
            model.common_sigma(bad)
    with pytest.raises(model.ModelError):
        model.common_sigma([2.0, 2.0, 2.0])


def test_bias_current_moves_every_code_by_its_gain(table_file):
    part = model.build_part(model.corner_values(model.read_table(table_file))["tt"])
    faster = replace(part, current_factor=1.1)
    ratio = model.code_frequencies(faster) / model.code_frequencies(part)
    assert np.allclose(ratio, 1.1 ** part.gain_exponent)
    with pytest.raises(model.ModelError):
        replace(part, current_factor=0.0)


def test_population_draws_a_common_current(table_file):
    table = model.read_table(table_file)
    corner = model.corner_values(table)["tt"]
    parts = [model.build_part(corner, np.random.default_rng(seed)) for seed in range(200)]
    factors = np.array([part.current_factor for part in parts])
    assert np.std(factors) == pytest.approx(0.01, rel=0.2)
    without = replace(corner, bias_current_sigma=0.0)
    assert model.build_part(without, np.random.default_rng(1)).current_factor == 1.0


def test_untrimmed_spread_grows_with_the_bias_sigma(tmp_path):
    small, large = tmp_path / "small.csv", tmp_path / "large.csv"
    model.write_table(small, table_rows(), "tests/test_model.py")
    changes = {corner: {"bias_current_sigma": 0.05} for corner in CORNER_VALUES}
    model.write_table(large, table_rows(**changes), "tests/test_model.py")
    narrow = model.untrimmed_spread(model.read_table(small), "ss", parts=300)
    wide = model.untrimmed_spread(model.read_table(large), "ss", parts=300)
    # the gain exponent of 0.7 carries 5% of current into about 3.5% of frequency
    assert wide == pytest.approx(0.035, rel=0.25)
    assert narrow < wide / 2
    with pytest.raises(model.ModelError):
        model.untrimmed_spread(model.read_table(small), "nokit")
    with pytest.raises(model.ModelError):
        model.untrimmed_spread(model.read_table(small), "tt", parts=2)


@pytest.mark.parametrize("drop", ["load 3 ", "steer 16 ", "bank 8 5 "])
def test_read_sampled_refuses_a_short_log(drop):
    with pytest.raises(spice.SpiceError):
        bench.read_sampled(sampled_log(drop=drop))


def test_bench_refuses_to_run_outside_signoff():
    result = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], cwd=ROOT,
                            capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "model bench failed" in result.stderr


# COMMAND LINE

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "powtick.model", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_population_prints_yields_worst_parts_jitter_and_time(table_file):
    result = run_cli("population", "--parts", "50", "--seed", "7", "--table", str(table_file))
    assert result.returncode == 0, result.stderr
    for text in ("trim error yield", "drift yield", "worst parts by trim error",
                 "worst parts by drift", "jitter", "estimate from", "time:"):
        assert text in result.stdout


@pytest.mark.parametrize("args, message", [
    (("sweep",), "invalid choice"),
    (("population", "--parts", "0"), "argument --parts: must be 1 or more, not 0"),
    (("population", "--parts", "-5"), "argument --parts: must be 1 or more, not -5"),
    (("population", "--parts", "many"), "argument --parts: 'many' is not a whole number"),
    (("population", "--seed", "-1"), "argument --seed: -1 is outside 0 to 4294967295"),
    (("population", "--seed", "4294967296"), "argument --seed: 4294967296 is outside 0 to 4294967295"),
    (("population", "--seed", "1.5"), "argument --seed: '1.5' is not a whole number"),
    (("population", "--table", "/nonexistent/params.csv"), "argument --table: cannot read"),
])
def test_bad_arguments_stop_with_the_usage(args, message):
    result = run_cli(*args)
    assert result.returncode == 2
    assert result.stderr.startswith("usage:")
    assert message in result.stderr
    assert "Traceback" not in result.stderr


def test_largest_seed_is_taken(table_file):
    result = run_cli("population", "--parts", "3", "--seed", "4294967295", "--table", str(table_file))
    assert result.returncode == 0, result.stderr
    assert "seed 4294967295" in result.stdout


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("tt,shape_3,1,", "tt,shape_3,one,"), "not a number"),
    (lambda text: text.split("\n", 1)[1], "first line must name the generator"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ff,load_ohm")),
     "corner ff lacks load_ohm"),
    (lambda text: "", "first line must name the generator"),
])
def test_garbled_table_stops_with_the_usage(table_file, garble, message):
    table_file.write_text(garble(table_file.read_text()))
    result = run_cli("population", "--parts", "5", "--table", str(table_file))
    assert result.returncode == 2
    assert "argument --table:" in result.stderr
    assert message in result.stderr
    assert "Traceback" not in result.stderr


def test_help_describes_every_option():
    population = run_cli("population", "--help")
    assert population.returncode == 0
    for text in ("--parts PARTS  number of virtual parts", "--seed SEED    seed of the process",
                 "0 to 4294967295", "--table TABLE  parameter table written by make params"):
        assert text in population.stdout
    table = run_cli("table", "--help")
    assert table.returncode == 0
    assert "table to write" in table.stdout
    assert "params_<corner>.csv" in table.stdout


def test_table_command_joins_the_corner_files(tmp_path):
    for corner in model.CORNERS:
        folder = tmp_path / corner / "spec" / "model" / corner
        folder.mkdir(parents=True)
        with open(folder / f"params_{corner}.csv", "w") as handle:
            handle.write("corner,parameter,value,unit,run\n")
            for row_corner, name, value, run in table_rows():
                if row_corner == corner:
                    handle.write(f"{corner},{name},{value},{model.PARAMETERS[name][0]},{run}\n")
    output = tmp_path / "params.csv"
    result = run_cli("table", str(output), *(str(tmp_path / corner) for corner in model.CORNERS))
    assert result.returncode == 0, result.stderr
    assert output.read_text().startswith("# generated by benches/model.py")
    assert model.read_table(output)["ss"]["temp"] == -40
    missing = run_cli("table", str(tmp_path / "other.csv"), str(tmp_path / "tt"))
    assert missing.returncode != 0
    assert "params_ss.csv" in missing.stderr


def trim_runs(folder, frequencies, line="trial 256 freq_mhz {:.6e}"):
    for corner, values in frequencies.items():
        for sample, value in enumerate(values, start=1):
            run = folder / "spec" / "trim" / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            (run / "run.log").write_text("trial 0 freq_mhz 3e8\n" + line.format(value) + "\ntrial 128 freq_mhz 2e8\n")


def test_sampled_spread_of_known_runs(tmp_path):
    trim_runs(tmp_path, {"tt": [250e6, 260e6, 255e6], "ss": [255e6, 250e6, 260e6, 255e6]})
    spreads = model.sampled_spread(tmp_path)
    assert set(spreads) == {"tt", "ss"}
    assert spreads["tt"][0] == 3 and spreads["ss"][0] == 4
    assert spreads["tt"][1] == pytest.approx(5e6 / 255e6, rel=1e-9)
    assert spreads["ss"][1] == pytest.approx(np.std([255, 250, 260, 255], ddof=1) / 255, rel=1e-9)


@pytest.mark.parametrize("line", ["trial 255 freq_mhz {:.6e}", "trial 256 freq_mhz x{:.6e}",
                                  "trial 256 freq_mhz 0"])
def test_sampled_spread_refuses_a_run_without_the_code(tmp_path, line):
    trim_runs(tmp_path, {"tt": [250e6, 260e6, 255e6]}, line=line)
    with pytest.raises(model.ModelError):
        model.sampled_spread(tmp_path)


def test_sampled_spread_refuses_too_few_runs_or_none(tmp_path):
    with pytest.raises(model.ModelError):
        model.sampled_spread(tmp_path)
    trim_runs(tmp_path, {"ff": [250e6, 260e6]})
    with pytest.raises(model.ModelError):
        model.sampled_spread(tmp_path)


def test_population_prints_the_sampled_spread_beside_the_model(table_file, tmp_path):
    trim_runs(tmp_path, {"tt": [250e6, 260e6, 255e6]})
    out = io.StringIO()
    model.report_population(20, 3, table_file, out=out, measured=model.sampled_spread(tmp_path))
    text = out.getvalue()
    assert re.search(r"tt: model \d+\.\d+%, transistors 1\.961% over 3 samples", text)
    assert "ss: model" in text and "transistors: no sampled runs given" in text
