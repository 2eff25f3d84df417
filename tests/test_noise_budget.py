"""Noise budget: conventions, loop shaping and the modulator's spectrum against known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import noise_sources  # noqa: E402
from lonsac.loop_response import Filter, closed_loop  # noqa: E402
from lonsac.measure import MeasureError  # noqa: E402
from lonsac.noise_budget import (BAND, Loop, budget, closed_loop_gain, divider_timing, jitter_s, mash_psd,  # noqa: E402
                                 pump_source, pump_transfer, read_table, sequence_psd, switched_psd, timing_source,
                                 vco_source, vco_transfer, vtune_transfer)

F_REF = 100e6
WORD = 23.7
FILTER = Filter(1.5e-12, 18e3, 47e-12, 7.5e3, 0.6e-12, 0.8e-12)
LOOP = Loop(FILTER, 100e-6, 100e6, WORD, F_REF)
OFFSETS = np.logspace(3, 8, 26)


def slope_table(l_1mhz):
    return OFFSETS, l_1mhz - 20 * np.log10(OFFSETS / 1e6)


def ideal_mash(word, cycles):
    """Moduli of a textbook MASH 1-1-1 with 20-bit accumulators."""
    frac = round((word - int(word)) * (1 << 20))
    size = 1 << 20
    acc = [0, 0, 0]
    c2_d = c3_d = c3_dd = 0
    out = np.empty(cycles)
    for n in range(cycles):
        s1 = acc[0] + frac
        s2 = acc[1] + s1 % size
        s3 = acc[2] + s2 % size
        c1, c2, c3 = s1 // size, s2 // size, s3 // size
        acc = [s1 % size, s2 % size, s3 % size]
        out[n] = int(word) + c1 + c2 - c2_d + c3 - 2 * c3_d + c3_dd
        c2_d, c3_dd, c3_d = c2, c3_d, c3
    return out, int(word) + frac / size


# conventions

def test_free_running_one_over_f_squared_matches_closed_form():
    # L(f) = L0 (f0/f)^2, S_phi = 2 L, so sigma^2 = 2 L0 f0^2 (1/f1 - 1/f2)
    l0, f0 = 10 ** (-110 / 10), 1e6
    freq = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 4000)
    source = vco_source(*slope_table(-110))
    sigma = math.sqrt(2 * l0 * f0 ** 2 * (1 / BAND[0] - 1 / BAND[1]))
    f_out = WORD * F_REF
    assert jitter_s(freq, source.at(freq), f_out) / (sigma / (2 * math.pi * f_out)) == pytest.approx(1, rel=2e-3)


def test_doubled_source_shows_as_root_two():
    pump = (OFFSETS, np.full(OFFSETS.size, 1e-22))
    base = budget(LOOP, {"vco": vco_source(*slope_table(-110)), "pump": pump_source(*pump)})
    doubled = budget(LOOP, {"vco": vco_source(OFFSETS, slope_table(-110)[1] + 10 * math.log10(2)),
                            "pump": pump_source(pump[0], 2 * pump[1])})
    for name in ("vco", "pump"):
        assert doubled["shares"][name] / base["shares"][name] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert base["jitter_ps"] == pytest.approx(math.hypot(*base["shares"].values()), rel=1e-12)


# loop shaping

def test_closed_loop_gain_matches_loop_response():
    freq = np.logspace(3, 9, 4000)
    level = 20 * np.log10(np.abs(closed_loop_gain(LOOP, freq)) / WORD)
    response = closed_loop(FILTER, LOOP.icp, LOOP.kvco, WORD)
    assert level.max() == pytest.approx(response.peaking_db, abs=0.02)
    assert freq[np.nonzero(level >= -3.0103)[0][-1]] == pytest.approx(response.bandwidth, rel=0.01)


def test_vco_transfer_at_crossover_follows_the_phase_margin():
    # |1 + G| = 2 sin(margin / 2) where |G| = 1
    response = closed_loop(FILTER, LOOP.icp, LOOP.kvco, WORD)
    expected = 1 / (2 * math.sin(math.radians(response.phase_margin_deg) / 2))
    assert abs(vco_transfer(LOOP, [response.crossover])[0]) == pytest.approx(expected, rel=0.02)


def test_transfers_in_band_and_out_of_band():
    low, high = 1e3, 50e6
    total = FILTER.c1 + FILTER.c2 + FILTER.c3 + FILTER.wells
    # in band the loop gain is Icp Kvco / (N (2 pi f)^2 Ctot) and cancels the VCO's noise
    suppression = WORD * (2 * math.pi * low) ** 2 * total / (LOOP.icp * LOOP.kvco)
    assert abs(vco_transfer(LOOP, [low])[0]) == pytest.approx(suppression, rel=0.02)
    assert abs(vco_transfer(LOOP, [high])[0]) == pytest.approx(1, abs=0.05)
    assert abs(pump_transfer(LOOP, [low])[0]) == pytest.approx(2 * math.pi * WORD / LOOP.icp, rel=0.01)
    assert abs(pump_transfer(LOOP, [high])[0]) < 0.01 * 2 * math.pi * WORD / LOOP.icp
    assert abs(vtune_transfer(LOOP, [high])[0]) == pytest.approx(2 * math.pi * LOOP.kvco / (2 * math.pi * high), rel=0.05)


def test_timing_noise_at_the_pfd_reaches_the_output_as_seconds_in_band():
    s_t = 1e-30
    result = budget(LOOP, {"edges": timing_source(OFFSETS, np.full(OFFSETS.size, s_t))})
    inband = result["psd"]["edges"][0] / (2 * math.pi * LOOP.f_out) ** 2
    assert inband / s_t == pytest.approx(1, rel=0.01)


# modulator

def test_ideal_mash_modulus_spectrum_is_third_order_shaped():
    moduli, word = ideal_mash(WORD, 1 << 16)
    freq, psd = sequence_psd(moduli, F_REF, 1 << 12)
    band = (freq > 2e6) & (freq < 45e6)
    ratio = psd[band] / mash_psd(freq[band], F_REF)
    assert np.mean(ratio) == pytest.approx(1, abs=0.15)
    freq_t, timing = divider_timing(moduli, word, F_REF, 1 << 12)
    shaped = timing * (word * F_REF) ** 2 * (2 * np.sin(np.pi * freq_t / F_REF)) ** 2
    assert np.mean(shaped[band] / mash_psd(freq_t[band], F_REF)) == pytest.approx(1, abs=0.15)


def test_rtl_sequence_has_the_word_and_the_shaping(tmp_path):
    moduli, word = noise_sources.mash_sequence(tmp_path, WORD, 1 << 14)
    assert word == pytest.approx(WORD, abs=1e-6)
    assert moduli.mean() == pytest.approx(word, abs=8 / moduli.size)
    freq, psd = sequence_psd(moduli, F_REF, 1 << 11)
    band = (freq > 2e6) & (freq < 45e6)
    assert np.mean(psd[band] / mash_psd(freq[band], F_REF)) == pytest.approx(1, abs=0.2)


def test_timing_from_a_wrong_word_fails():
    moduli, word = ideal_mash(WORD, 1 << 13)
    with pytest.raises(MeasureError):
        divider_timing(moduli, word + 0.01, F_REF, 1 << 11)


# measured sources

def write_noise(path, freq, density):
    path.write_text("".join(f"{f:.6e} {d:.6e}\n" for f, d in zip(freq, density)))


def test_switched_pump_counts_white_excess_by_each_state_time(tmp_path):
    freq = np.logspace(3, 9, 61)
    for state, density in (("off", 1e-13), ("up_offs", 3e-12), ("up_dn", 2e-12), ("up", 5e-12)):
        write_noise(tmp_path / f"pump_{state}.dat", freq, np.full(freq.size, density))
    for state, (_, sign) in noise_sources.PUMP_STATES.items():
        (tmp_path / f"pump_op_{state}.dat").write_text(f"1.8 {sign * 100e-6 + 1e-6:.6e}\n")
    duty = {"up_offs": 0.15, "up_dn": 0.03, "up": 0.01}
    _, total = noise_sources.pump_noise(tmp_path, duty, 100e-6)
    expected = 1e-26 + 0.15 * (9e-24 - 1e-26) + 0.03 * (4e-24 - 1e-26) + 0.01 * (25e-24 - 1e-26)
    assert total / expected == pytest.approx(np.ones(total.size), rel=1e-5)
    # a state whose up switch sinks instead of sourcing
    (tmp_path / "pump_op_up.dat").write_text("1.8 -100e-6\n")
    with pytest.raises(MeasureError):
        noise_sources.pump_noise(tmp_path, duty, 100e-6)


SWEEP = np.logspace(3, 9, 121)


def low_passed(level, corner=3e6):
    return level / (1 + (SWEEP / corner) ** 4)


@pytest.mark.parametrize("duty", [0.24, 0.1])
def test_switched_noise_below_half_the_reference_counts_by_duty_squared(duty):
    low, out = switched_psd(SWEEP, low_passed(1e-22), duty, F_REF)
    assert low[-1] == F_REF / 2
    inside = low <= 10e6
    expected = duty ** 2 * 1e-22 / (1 + (low[inside] / 3e6) ** 4)
    assert out[inside] / expected == pytest.approx(np.ones(inside.sum()), rel=0.01)


@pytest.mark.parametrize("duty", [0.24, 0.1])
def test_white_switched_noise_counts_by_duty(duty):
    _, out = switched_psd(SWEEP, np.full(SWEEP.size, 1e-22), duty, F_REF)
    assert out / (duty * 1e-22) == pytest.approx(np.ones(out.size), rel=1e-9)


def test_switched_noise_with_a_floor_counts_both_ways():
    duty = 0.24
    low, out = switched_psd(SWEEP, low_passed(1e-22) + 1e-24, duty, F_REF)
    inside = low <= 3e5
    assert out[inside] / (duty ** 2 * 1e-22 + duty * 1e-24) == pytest.approx(np.ones(inside.sum()), rel=0.01)


def test_switched_noise_from_a_bad_table_fails():
    with pytest.raises(MeasureError):
        switched_psd(SWEEP, np.full(SWEEP.size, 1e-22), 1.2, F_REF)
    with pytest.raises(MeasureError):
        switched_psd(SWEEP[SWEEP <= 1.5e8], np.full((SWEEP <= 1.5e8).sum(), 1e-22), 0.2, F_REF)
    with pytest.raises(MeasureError):
        switched_psd(SWEEP, np.where(SWEEP > 1e6, -1e-22, 1e-22), 0.2, F_REF)
    with pytest.raises(MeasureError):
        switched_psd(SWEEP, np.full(SWEEP.size - 1, 1e-22), 0.2, F_REF)


def test_switched_pump_counts_slow_excess_by_duty_squared(tmp_path):
    write_noise(tmp_path / "pump_off.dat", SWEEP, np.full(SWEEP.size, 1e-14))
    for state in ("up_offs", "up_dn", "up"):
        write_noise(tmp_path / f"pump_{state}.dat", SWEEP, np.sqrt(1e-28 + low_passed(1e-21)))
    for state, (_, sign) in noise_sources.PUMP_STATES.items():
        (tmp_path / f"pump_op_{state}.dat").write_text(f"1.8 {sign * 100e-6:.6e}\n")
    duty = {"up_offs": 0.15, "up_dn": 0.03, "up": 0.06}
    low, total = noise_sources.pump_noise(tmp_path, duty, 100e-6, F_REF)
    assert total[low <= 1e5] / (1e-28 + 0.24 ** 2 * 1e-21) == pytest.approx(np.ones((low <= 1e5).sum()), rel=0.01)


def test_pump_duty_of_each_state():
    params = {"f_ref": F_REF, "offs_s": 1.5e-9, "zero_charge_lag_s": 2.1e-9}
    assert noise_sources.pump_duty(params, 0.25e-9) == pytest.approx({"up_offs": 0.15, "up_dn": 0.025, "up": 0.06})
    params["zero_charge_lag_s"] = 1e-9
    assert noise_sources.pump_duty(params, 0.25e-9)["up"] == 0


def edge(time, at, rising, vdd=1.8, rise=40e-12):
    ramp = np.clip((time - at) / rise + 0.5, 0, 1)
    return vdd * (ramp if rising else 1 - ramp)


def pulse(time, start, stop, vdd=1.8):
    return edge(time, start, True, vdd) * edge(time, stop, False, vdd) / vdd


RESET_TIME = np.linspace(0, 10e-9, 10001)


@pytest.mark.parametrize("width", [0.25e-9, 0.5e-9])
def test_reset_pulse_is_the_overlap_of_up_and_dn(width):
    up = pulse(RESET_TIME, 1.2e-9, 2.7e-9 + width)
    dn = pulse(RESET_TIME, 2.7e-9, 2.7e-9 + width + 20e-12)
    assert noise_sources.reset_pulse(RESET_TIME, up, dn, 0.9) == pytest.approx(width, abs=2e-12)


def test_reset_pulse_from_wrong_edges_fails():
    up = pulse(RESET_TIME, 1.2e-9, 3.0e-9)
    dn = pulse(RESET_TIME, 2.7e-9, 3.0e-9)
    with pytest.raises(MeasureError):
        noise_sources.reset_pulse(RESET_TIME, dn, up, 0.9)
    with pytest.raises(MeasureError):
        noise_sources.reset_pulse(RESET_TIME, up, np.zeros(RESET_TIME.size), 0.9)
    with pytest.raises(MeasureError):
        noise_sources.reset_pulse(RESET_TIME, pulse(RESET_TIME, 1.2e-9, 2.5e-9), dn, 0.9)
    with pytest.raises(MeasureError):
        noise_sources.reset_pulse(RESET_TIME, up, edge(RESET_TIME, 2.7e-9, True), 0.9)


def test_reset_pulse_from_a_run_file(tmp_path):
    up = pulse(RESET_TIME, 1.2e-9, 3.0e-9)
    dn = pulse(RESET_TIME, 2.7e-9, 3.0e-9)
    path = tmp_path / "reference_reset.dat"
    path.write_text("".join(f"{t:.6e} {u:.6e} {t:.6e} {d:.6e}\n" for t, u, d in zip(RESET_TIME, up, dn)))
    assert noise_sources.measured_reset(tmp_path, 1.8) == pytest.approx(0.3e-9, abs=2e-12)
    path.write_text("1e-9 0.1 1e-9\n")
    with pytest.raises(MeasureError):
        noise_sources.measured_reset(tmp_path, 1.8)
    path.unlink()
    with pytest.raises(MeasureError):
        noise_sources.measured_reset(tmp_path, 1.8)


def curve_params(slope=150e6):
    grid = np.linspace(0.2, 1.6, 11)
    params = {"vco_points": grid.size, "icp_unit_a": 4.2e-6}
    for index, level in enumerate(grid):
        params[f"vco_vt_{index}"] = level
        for band in range(16):
            params[f"vco_f_{band}_{index}"] = 2.2e9 + 20e6 * band + slope * (1 + band / 16) * level
    return params


def test_operating_point_takes_the_band_and_code_given():
    kvco, icp = noise_sources.operating_point(curve_params(), 12, 17, 0.93)
    assert kvco == pytest.approx(150e6 * (1 + 12 / 16), rel=1e-9)
    assert icp == pytest.approx(17 * 4.2e-6)
    for band, code, vtune in ((16, 17, 0.9), (12, 0, 0.9), (12, 64, 0.9)):
        with pytest.raises(MeasureError):
            noise_sources.operating_point(curve_params(), band, code, vtune)
    with pytest.raises(MeasureError):
        noise_sources.operating_point(curve_params(-150e6), 12, 17, 0.93)


def test_saved_budget_reads_back_and_a_garbled_one_fails(tmp_path):
    result = budget(LOOP, {"vco": vco_source(*slope_table(-110)),
                           "edges": timing_source(OFFSETS, np.full(OFFSETS.size, 1e-30))})
    result["point"] = {"band": 12, "code": 17}
    path = tmp_path / "jitter_budget.csv"
    noise_sources.save(path, result)
    back = noise_sources.load_saved(path)
    assert back["jitter_ps"] == pytest.approx(result["jitter_ps"], rel=1e-3)
    assert back["shares"] == pytest.approx(result["shares"], rel=1e-3)
    assert back["figures"]["jitter_band"] == 12
    assert back["psd"]["edges"] == pytest.approx(result["psd"]["edges"], rel=1e-5)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("# jitter_ps")))
    with pytest.raises(MeasureError):
        noise_sources.load_saved(path)
    path.write_text("\n".join(lines[:-3] + ["1e7,x,3"]))
    with pytest.raises(MeasureError):
        noise_sources.load_saved(path)
    with pytest.raises(MeasureError):
        noise_sources.load_saved(tmp_path / "none.csv")


def test_reference_profile_lines():
    lines = noise_sources.reference_lines()
    assert lines[0] == "jitter_reference_1khz_dbc = -130"
    assert "jitter_reference_100mhz_dbc = -150" in lines


def test_edge_timing_takes_input_noise_in_band_and_folds_the_rest():
    freq = np.logspace(3, 10, 71)
    s_in = np.full(freq.size, 1e-14)
    s_out = np.where(freq > F_REF / 2, 4e-16, 1e-12)
    low, timing = noise_sources.edge_timing(freq, s_in, s_out, 2e10, 1e10, F_REF)
    folded = 2 / F_REF * 4e-16 * (freq[-1] - freq[freq > F_REF / 2][0]) / 1e20
    assert low[-1] == F_REF / 2
    assert timing / (1e-14 / 4e20 + folded) == pytest.approx(np.ones(timing.size), rel=0.02)


# missing or garbled inputs

def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt")
    garbled = tmp_path / "vco.txt"
    garbled.write_text("# offset dBc/Hz\n1e3 -60\n1e4 -80 x\n")
    with pytest.raises(MeasureError):
        read_table(garbled)
    garbled.write_text("")
    with pytest.raises(MeasureError):
        read_table(garbled)
    offsets, levels = slope_table(-110)
    for bad in ((offsets[::-1], levels), (offsets, np.where(levels > -70, 3.0, levels)),
                (offsets, np.where(levels > -100, np.nan, levels)), (offsets[:-1], levels)):
        with pytest.raises(MeasureError):
            vco_source(*bad)
    short = vco_source(offsets[offsets <= 1e7], levels[offsets <= 1e7])
    with pytest.raises(MeasureError):
        budget(LOOP, {"vco": short})


def test_garbled_simulator_outputs_fail(tmp_path):
    freq = np.logspace(3, 9, 61)
    noisy = tmp_path / "noise.dat"
    write_noise(noisy, freq, np.where(freq > 1e6, -1e-9, 1e-9))
    with pytest.raises(MeasureError):
        noise_sources.read_noise(noisy)
    with pytest.raises(MeasureError):
        noise_sources.read_noise(tmp_path / "absent.dat")
    sequence = tmp_path / "sequence.txt"
    sequence.write_text("# n_int 23 frac 734003\n7\n8\n13\n")
    with pytest.raises(MeasureError):
        noise_sources.read_sequence(sequence, 3)
    sequence.write_text("7\n8\n9\n")
    with pytest.raises(MeasureError):
        noise_sources.read_sequence(sequence, 3)
