import numpy as np
import pytest

from lonsac.measure import MeasureError
from lonsac.vco_figures import (STRESS_COLUMNS, band_figures, curve_figures, reach_margin, read_band_table,
                                read_drift, read_stress, read_stress_runs, read_supply_sine, settled_frequency,
                                stress_figures, swing_per_side, tank_frequency, vtune_ripple, wells_capacitance)


def band_table(step=24e6, reach=30e6, bands=16):
    """Bands at 0.35, 0.9 and 1.45 V with a straight 2*reach swing over the window."""
    table = []
    for band in range(bands):
        mid = 2.23e9 + band * step
        table.append([(0.35, mid - reach), (0.9, mid), (1.45, mid + reach)])
    return table


def clock(freq, stop=30e-9, step=4e-12, delay=0.0):
    time = np.arange(0, stop, step)
    return time, 0.65 + 0.65 * np.sin(2 * np.pi * freq * (time - delay))


def test_known_overlap():
    # each band reaches 30 MHz up, the next 30 MHz down, steps of 24 MHz: (60 - 24) / 24
    figures = band_figures(band_table())
    assert figures["overlap_min_pct"] == pytest.approx(150.0)
    assert figures["f_low_ghz"] == pytest.approx(2.2)
    assert figures["f_high_ghz"] == pytest.approx(2.23 + 15 * 0.024 + 0.03)
    assert figures["kvco_vmid_min_mhz_per_v"] == pytest.approx(60 / 1.1)


def test_overlap_of_two_bands_tells_factor_of_two():
    table = band_table(step=40e6, reach=30e6, bands=2)
    assert band_figures(table)["overlap_min_pct"] == pytest.approx(50.0)


def test_swapped_band_order_fails():
    table = band_table()
    table[3], table[4] = table[4], table[3]
    with pytest.raises(MeasureError):
        band_figures(table)


def test_worst_band_picked_in_either_order():
    for weak in (2, 12):
        table = band_table()
        mid = table[weak][1][1]
        table[weak] = [(0.35, mid - 10e6), (0.9, mid), (1.45, mid + 20e6)]
        figures = band_figures(table)
        assert figures["reach_below_min_mhz"] == pytest.approx(10.0)
        assert figures["reach_above_min_mhz"] == pytest.approx(20.0)
        # the weak band's lower edge sits 10 MHz under its vmid against the 30 MHz reach above it
        assert figures["overlap_min_pct"] == pytest.approx(100 * (30 - 14) / 24)


def test_steps_least_and_greatest():
    table = band_table()
    for k in range(9, 16):
        table[k] = [(v, f + 6e6) for v, f in table[k]]
    figures = band_figures(table)
    assert figures["step_min_mhz"] == pytest.approx(24.0)
    assert figures["step_max_mhz"] == pytest.approx(30.0)


def test_kvco_at_window_ends_of_a_bent_curve():
    tune = np.array([0.35, 0.9, 1.45])
    freq = 2.4e9 + 80e6 * (tune - 0.9) - 20e6 * (tune - 0.9) ** 2
    table = [[(v, f + k * 24e6) for v, f in zip(tune, freq)] for k in range(16)]
    figures = band_figures(table)
    assert figures["kvco_vmid_min_mhz_per_v"] == pytest.approx(80.0)
    assert figures["kvco_vlow_min_mhz_per_v"] == pytest.approx(80 + 2 * 20 * 0.55)
    assert figures["kvco_vhigh_min_mhz_per_v"] == pytest.approx(80 - 2 * 20 * 0.55)


def test_settled_frequency_and_unsettled_start():
    time, value = clock(2.41e9)
    assert settled_frequency(time, value) == pytest.approx(2.41e9, rel=1e-4)
    chirp = 0.65 + 0.65 * np.sin(2 * np.pi * (2.4e9 * time + 2e16 * time ** 2))
    with pytest.raises(MeasureError):
        settled_frequency(time, chirp)


def test_dead_oscillator_fails():
    time = np.arange(0, 30e-9, 4e-12)
    with pytest.raises(MeasureError):
        settled_frequency(time, np.full_like(time, 0.9) + 1e-3 * np.sin(1e10 * time))


def run_columns(freq, vt, stop=9e-9, step=4e-12, clock_freq=None, swing=0.3):
    """Columns of a bench run file: outp, outn, clk_out and vtune, each after its time column."""
    time = np.arange(0, stop, step)
    tank = swing * np.sin(2 * np.pi * freq * time)
    clk = 0.7 + 0.7 * np.sign(np.sin(2 * np.pi * (clock_freq or freq) * time - 0.5))
    vtune = np.full_like(time, vt)
    return np.column_stack([time, 1.5 + tank, time, 1.5 - tank, time, clk, time, vtune])


def write_band_files(folder, drop=None, garble=None):
    for band in range(16):
        for point, vt in ((0, 0.35), (8, 0.9), (16, 1.45)):
            name = f"band{band}_point{point}.dat"
            if name == drop:
                continue
            path = folder / name
            np.savetxt(path, run_columns(2.2e9 + band * 24e6 + (vt - 0.9) * 60e6, vt))
            if name == garble:
                path.write_text(path.read_text()[:5000] + "\n1e-9 nan oops\n")


def test_band_files_round_trip(tmp_path):
    write_band_files(tmp_path)
    figures = band_figures(read_band_table(tmp_path))
    assert figures["step_min_mhz"] == pytest.approx(24.0, rel=1e-3)
    assert figures["overlap_min_pct"] == pytest.approx(100 * (66 - 24) / 24, rel=1e-2)


@pytest.mark.parametrize("case", ["drop", "garble"])
def test_missing_or_garbled_band_file_fails(tmp_path, case):
    write_band_files(tmp_path, **{case: "band7_point16.dat"})
    with pytest.raises(MeasureError):
        read_band_table(tmp_path)


def curve(slopes, start=2.3e9):
    """Tuning curve from 0.35 V in 0.1 V steps with the given slopes in Hz/V."""
    tune = 0.35 + 0.1 * np.arange(len(slopes) + 1)
    freq = start + np.concatenate([[0], np.cumsum(np.array(slopes) * 0.1)])
    return list(zip(tune, freq))


def test_curve_slopes_known_answer():
    flat = [60e6] * 4
    figures = curve_figures({0: curve(flat), 8: curve([40e6, 80e6, 100e6, 50e6]), 15: curve(flat)})
    assert figures["kvco_window_min_mhz_per_v"] == pytest.approx(40.0)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(100.0)
    assert figures["kvco_spread"] == pytest.approx(2.5)
    # central difference about the middle point of band 8
    assert figures["kvco_vmid_mhz_per_v"] == pytest.approx(90.0)


def test_worst_curve_picked_in_either_order():
    weak, fine = curve([20e6, 60e6, 60e6, 60e6]), curve([60e6] * 4)
    for order in ((weak, fine), (fine, weak)):
        figures = curve_figures({0: order[0], 8: fine, 15: order[1]})
        assert figures["kvco_window_min_mhz_per_v"] == pytest.approx(20.0)
        assert figures["kvco_spread"] == pytest.approx(3.0)


def test_backward_step_shows_as_negative_slope():
    figures = curve_figures({0: curve([60e6, -10e6, 60e6]), 8: curve([60e6] * 3), 15: curve([60e6] * 3)})
    assert figures["kvco_window_min_mhz_per_v"] == pytest.approx(-10.0)
    assert "kvco_spread" not in figures


def test_curve_with_falling_tune_fails():
    bad = curve([60e6] * 3)
    bad[1], bad[2] = bad[2], bad[1]
    with pytest.raises(MeasureError):
        curve_figures({0: bad})


def supply_run(push_hz_per_v=20e6, delay_s_per_v=30e-12, stop=240e-9, step=4e-12, sign=1):
    """Columns of a supply run's file: outp, outn, clk_out and vdd, each after its time column."""
    time = np.arange(0, stop, step)
    supply = 1.8 + sign * 5e-3 * np.sin(2 * np.pi * 10e6 * time)
    freq = 2.4e9 + push_hz_per_v * (supply - 1.8)
    phase = 2 * np.pi * np.cumsum(freq) * step
    tank = np.sin(phase)
    delay = 50e-12 + delay_s_per_v * (supply - 1.8)
    clk = 0.7 + 0.7 * np.sin(phase - 2 * np.pi * 2.4e9 * delay)
    return np.column_stack([time, 0.9 + tank / 2, time, 0.9 - tank / 2, time, clk, time, supply])


def write_supply_runs(folder, **options):
    np.savetxt(folder / "supply_rising.dat", supply_run(**options))
    np.savetxt(folder / "supply_falling.dat", supply_run(sign=-1, **options))


def test_supply_sine_pushing_and_delay(tmp_path):
    write_supply_runs(tmp_path)
    figures = read_supply_sine(tmp_path)
    assert figures["pushing_mhz_per_v"] == pytest.approx(20.0, rel=0.02)
    assert figures["buffer_delay_ps_per_v"] == pytest.approx(30.0, rel=0.05)
    assert figures["supply_sine_mv"] == pytest.approx(10.0, rel=1e-3)
    write_supply_runs(tmp_path, push_hz_per_v=-40e6)
    assert read_supply_sine(tmp_path)["pushing_mhz_per_v"] == pytest.approx(-40.0, rel=0.02)


def test_supply_run_too_short_fails(tmp_path):
    write_supply_runs(tmp_path, stop=120e-9)
    with pytest.raises(MeasureError):
        read_supply_sine(tmp_path)


def test_wells_capacitance(tmp_path):
    path = tmp_path / "wells_cap.dat"
    np.savetxt(path, [[0.5e6, 0.6e-12], [1e6, 0.6e-12], [1.5e6, 0.6e-12]])
    assert wells_capacitance(tmp_path) == pytest.approx(0.6e-12)
    path.write_text("0.5e6 0.6e-12\n")
    with pytest.raises(MeasureError):
        wells_capacitance(tmp_path)


def test_vmid_span_and_reach_margin():
    figures = band_figures(band_table())
    assert figures["vmid_low_ghz"] == pytest.approx(2.23)
    assert figures["vmid_high_ghz"] == pytest.approx(2.23 + 15 * 0.024)
    # 30 MHz reach against 12 + 6.25 + drift
    assert reach_margin(figures, 5.0) == pytest.approx(30 - 23.25)
    assert reach_margin(figures, 42.0) == pytest.approx(30 - 60.25)


def test_drift_sign_and_missing_end(tmp_path):
    for end, freq in (("cold", 2.41e9), ("hot", 2.37e9)):
        np.savetxt(tmp_path / f"drift_{end}.dat", run_columns(freq, 0.9))
    assert read_drift(tmp_path) == pytest.approx(-40.0, abs=0.2)
    (tmp_path / "drift_hot.dat").unlink()
    with pytest.raises(MeasureError):
        read_drift(tmp_path)


def test_tank_frequency_known_answer():
    data = run_columns(2.41e9, 0.9)
    time, tank, clock = data[:, 0], data[:, 1] - data[:, 3], data[:, 5]
    assert tank_frequency(time, tank, clock) == pytest.approx(2.41e9, rel=1e-4)


def test_clock_at_half_rate_fails():
    # a buffer that drops every other edge
    data = run_columns(2.41e9, 0.9, clock_freq=1.205e9)
    with pytest.raises(MeasureError):
        tank_frequency(data[:, 0], data[:, 1] - data[:, 3], data[:, 5])


def test_stuck_clock_fails():
    data = run_columns(2.41e9, 0.9)
    data[:, 5] = 1.4
    with pytest.raises(MeasureError):
        tank_frequency(data[:, 0], data[:, 1] - data[:, 3], data[:, 5])


def test_swing_and_2f0_from_band8_at_vmid(tmp_path):
    data = run_columns(2.4e9, 0.9, swing=0.35)
    time = data[:, 0]
    # 5 mV at twice the carrier on vtune
    data[:, 7] = 0.9 + 5e-3 * np.cos(2 * np.pi * 4.8e9 * time)
    np.savetxt(tmp_path / "band8_point8.dat", data)
    assert swing_per_side(tmp_path) == pytest.approx(0.35, rel=1e-3)
    assert vtune_ripple(tmp_path) == pytest.approx(5e-3, rel=0.02)
    (tmp_path / "band8_point8.dat").unlink()
    with pytest.raises(MeasureError):
        swing_per_side(tmp_path)


def stress_waves(swing=0.8, drain=1.25, coupling=0.8, well=0.2, gate=1.6, stop=20e-9, step=4e-12, growth=None):
    """Columns of a stress run: the tank at 2.5 GHz about 1.75 V, each off drain following its side
    by `coupling` about `drain`, gates at 0, varactor gates about `gate` and the wells at `well`."""
    time = np.arange(0, stop, step)
    envelope = np.ones_like(time) if growth is None else 1 - np.exp(-time / growth)
    tank = swing * envelope * np.sin(2 * np.pi * 2.5e9 * time)
    waves = {"outp": 1.75 + tank, "outn": 1.75 - tank, "wells": np.full_like(time, well)}
    for bit in range(4):
        waves[f"dp{bit}"] = drain + coupling * tank
        waves[f"dn{bit}"] = drain - coupling * tank
        waves[f"g{bit}"] = np.zeros_like(time)
    for segment in range(5):
        waves[f"gp{segment}"] = gate - 0.15 * segment + 0.9 * tank
        waves[f"gn{segment}"] = gate - 0.15 * segment - 0.9 * tank
    return time, waves


def save_stress(path, time, waves):
    np.savetxt(path, np.column_stack([column for name in STRESS_COLUMNS for column in (time, waves[name])]))


def test_stress_known_answer(tmp_path):
    time, waves = stress_waves()
    save_stress(tmp_path / "stress_cold.dat", time, waves)
    save_stress(tmp_path / "stress_hot.dat", *stress_waves(swing=0.6))
    figures = read_stress_runs(tmp_path)
    # drains 1.25 +- 0.64 V against a grounded gate, 1.28 V between the two drains
    assert figures["stress_switch_dg_max_v"] == pytest.approx(1.89, abs=2e-3)
    assert figures["stress_switch_ds_max_v"] == pytest.approx(1.28, abs=2e-3)
    assert figures["stress_switch_max_v"] == pytest.approx(1.89, abs=2e-3)
    assert figures["stress_switch_drain_min_v"] == pytest.approx(0.61, abs=2e-3)
    assert figures["stress_switch_max_temp_c"] == -40
    # segment 0: 1.6 + 0.72 V on its gate against 0.2 V on the wells
    assert figures["stress_varactor_max_v"] == pytest.approx(2.12, abs=2e-3)
    assert figures["stress_varactor_max_segment"] == 0
    assert figures["stress_tank_peak_v"] == pytest.approx(2.55, abs=2e-3)


def test_stress_worst_picked_in_either_order():
    _, mild = stress_waves(swing=0.5)
    for cold, hot in ((0.8, 0.5), (0.5, 0.8)):
        runs = {-40: stress_waves(swing=cold)[1], 125: stress_waves(swing=hot)[1]}
        figures = stress_figures(runs)
        assert figures["stress_switch_max_v"] == pytest.approx(1.25 + 0.64, abs=2e-3)
        assert figures["stress_switch_max_temp_c"] == (-40 if cold > hot else 125)
        assert figures["stress_varactor_max_temp_c"] == (-40 if cold > hot else 125)
    for worst in (0, 3):
        _, waves = stress_waves()
        waves[f"dp{worst}"] = waves[f"dp{worst}"] + 0.1
        figures = stress_figures({-40: waves, 125: mild})
        assert figures["stress_switch_max_bit"] == worst
        assert figures["stress_switch_dg_max_v"] == pytest.approx(1.99, abs=2e-3)
    for worst in (1, 4):
        _, waves = stress_waves()
        waves[f"gn{worst}"] = waves[f"gn{worst}"] + 1.0
        assert stress_figures({-40: mild, 125: waves})["stress_varactor_max_segment"] == worst


def test_stress_drain_swinging_below_gate_counts():
    # a drain biased low swings under the grounded gate, which the absolute value must catch
    _, waves = stress_waves(drain=0.2, coupling=1.5)
    figures = stress_figures({-40: waves})
    assert figures["stress_switch_dg_max_v"] == pytest.approx(1.4, abs=2e-3)
    assert figures["stress_switch_drain_min_v"] == pytest.approx(-1.0, abs=2e-3)


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "growing", "dead"])
def test_stress_bad_run_fails(tmp_path, case):
    save_stress(tmp_path / "stress_cold.dat", *stress_waves())
    path = tmp_path / "stress_hot.dat"
    if case == "growing":
        save_stress(path, *stress_waves(growth=8e-9))
    elif case == "dead":
        save_stress(path, *stress_waves(swing=0.02))
    elif case != "missing":
        save_stress(path, *stress_waves())
        lines = path.read_text().splitlines()
        if case == "garbled":
            lines[300] = lines[300].replace(" ", " nan ", 1)
        else:
            lines = [" ".join(line.split()[:-2]) for line in lines]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_stress_runs(tmp_path)
    if case == "garbled":
        with pytest.raises(MeasureError):
            read_stress(path)


def test_no_stress_runs_fail():
    with pytest.raises(MeasureError):
        stress_figures({})
