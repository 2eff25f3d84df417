"""Figures of the VCO bench: band table, tuning curves, reach, device stress, 2f0 on vtune, pushing and buffer delay."""

from pathlib import Path

import numpy as np

from lonsac.measure import MeasureError, frequency, load_wrdata
from lonsac.supply import read_supply_run as supply_response_file

BANDS = 16
# tuning point indices of the bench: vt_low, vmid and vt_high are 0, 8 and 16 of 17
POINTS = (0, 8, 16)
CURVE_POINTS = 17
CURVE_BANDS = (0, 8, 15)
# band 8 at vmid, also the source of the swing and of the 2f0 on vtune
NOMINAL = "band8_point8.dat"


def settled_frequency(time, wave, settle_share=0.35, tolerance=1e-3):
    """Frequency of a wave over the last `settle_share` of the run, checked for settling.

    The window is split in halves of at least two periods each; if they disagree by more
    than `tolerance` the oscillator has not settled and no figure is given.
    """
    time, wave = np.asarray(time), np.asarray(wave)
    start = time[-1] - settle_share * (time[-1] - time[0])
    level = 0.5 * (wave[time >= start].max() + wave[time >= start].min())
    if wave[time >= start].max() - wave[time >= start].min() < 0.2:
        raise MeasureError("swing under 0.2 V: not oscillating")
    middle = 0.5 * (start + time[-1])
    first = frequency(time[time <= middle], wave[time <= middle], level, start=start, min_edges=3)
    second = frequency(time, wave, level, start=middle, min_edges=3)
    if abs(first - second) > tolerance * second:
        raise MeasureError(f"not settled: {first:.6g} Hz then {second:.6g} Hz")
    return frequency(time, wave, level, start=start)


def read_run(path):
    """Time, tank (outp - outn), clk_out and vtune of one bench run."""
    time, (outp, outn, clock, vtune) = load_wrdata(path, 4)
    return time, outp - outn, clock, vtune


def tank_frequency(time, tank, clock, tolerance=0.01):
    """Settled frequency of the tank, in Hz, once clk_out is seen to follow it.

    The tank's own zero crossings give the figure, because the divider's kickback moves
    clk_out's edges from cycle to cycle. clk_out must run at the same rate within
    `tolerance` over the same window, or the buffer has missed or added edges.
    """
    freq = settled_frequency(time, tank)
    start = time[-1] - 0.4 * (time[-1] - time[0])
    settled = time >= start
    if clock[settled].max() - clock[settled].min() < 0.2:
        raise MeasureError("clk_out swing under 0.2 V: the buffer does not switch")
    level = 0.5 * (clock[settled].max() + clock[settled].min())
    out = frequency(time, clock, level, start=start)
    if abs(out - freq) > tolerance * freq:
        raise MeasureError(f"clk_out at {out:.6g} Hz against the tank's {freq:.6g} Hz")
    return freq


def read_point(folder, band, point):
    """(vtune, frequency in Hz) of one bench run."""
    time, tank, clock, vtune = read_run(Path(folder) / f"band{band}_point{point}.dat")
    settled = time >= time[-1] - 0.4 * (time[-1] - time[0])
    return float(np.mean(vtune[settled])), tank_frequency(time, tank, clock)


def read_band_table(folder):
    """Table [band][point] of (vtune, frequency in Hz) from the band files of one run."""
    folder = Path(folder)
    table = []
    for band in range(BANDS):
        row = []
        for point in POINTS:
            row.append(read_point(folder, band, point))
        table.append(row)
    return table


def band_figures(table):
    """Range, overlap, Kvco, reach and step from a band table (frequencies in Hz)."""
    if len(table) < 2 or any(len(row) != 3 for row in table):
        raise MeasureError("band table needs at least two bands of three points")
    tune = np.array([[point[0] for point in row] for row in table])
    freq = np.array([[point[1] for point in row] for row in table])
    if np.any(np.diff(tune, axis=1) <= 0):
        raise MeasureError("tuning points are not increasing")
    middle = freq[:, 1]
    step = np.diff(middle)
    if np.any(step <= 0):
        raise MeasureError("band frequencies at vmid do not rise with the band code")
    overlap = 100 * (freq[:-1].max(axis=1) - freq[1:].min(axis=1)) / step

    # slopes of the parabola through the three points
    low, mid, high = freq.T
    h_low = tune[:, 1] - tune[:, 0]
    h_high = tune[:, 2] - tune[:, 1]
    slope_low = (mid - low) / h_low
    slope_high = (high - mid) / h_high
    curve = (slope_high - slope_low) / (h_low + h_high)
    kvco_mid = slope_low + curve * h_low
    kvco_low = slope_low - curve * h_low
    kvco_high = slope_high + curve * h_high
    kvco = np.column_stack([kvco_low, kvco_mid, kvco_high])

    reach_below = mid - freq.min(axis=1)
    reach_above = freq.max(axis=1) - mid
    figures = {
        "f_low_ghz": freq.min() / 1e9,
        "f_high_ghz": freq.max() / 1e9,
        "overlap_min_pct": overlap.min(),
        "kvco_vmid_min_mhz_per_v": kvco_mid.min() / 1e6,
        "kvco_vmid_max_mhz_per_v": kvco_mid.max() / 1e6,
        "kvco_vlow_min_mhz_per_v": kvco_low.min() / 1e6,
        "kvco_vhigh_min_mhz_per_v": kvco_high.min() / 1e6,
        "reach_below_min_mhz": reach_below.min() / 1e6,
        "reach_above_min_mhz": reach_above.min() / 1e6,
        "step_min_mhz": step.min() / 1e6,
        "step_max_mhz": step.max() / 1e6,
    }
    # a band that tunes backwards has no spread to give
    if np.all(kvco > 0):
        figures["kvco_spread_max"] = (kvco.max(axis=1) / kvco.min(axis=1)).max()
    if len(middle) > 8:
        figures["band8_vmid_ghz"] = middle[8] / 1e9
    figures["vmid_low_ghz"] = middle[0] / 1e9
    figures["vmid_high_ghz"] = middle[-1] / 1e9
    return figures


def reach_margin(figures, drift):
    """Least reach either side of vmid less what the band search needs: half the greatest step,
    the 6.25 MHz count resolution and the drift of a fixed band over temperature (all in MHz)."""
    need = figures["step_max_mhz"] / 2 + 6.25 + drift
    return min(figures["reach_below_min_mhz"], figures["reach_above_min_mhz"]) - need


def read_drift(folder):
    """Frequency change of band 8 at vmid from -40 to 125 C, in MHz (hot less cold)."""
    folder = Path(folder)
    frequencies = []
    for end in ("cold", "hot"):
        time, tank, clock, _ = read_run(folder / f"drift_{end}.dat")
        frequencies.append(tank_frequency(time, tank, clock))
    return (frequencies[1] - frequencies[0]) / 1e6


def wells_capacitance(folder):
    """Capacitance on vtune in F, from the .ac file (frequency, capacitance)."""
    path = Path(folder) / "wells_cap.dat"
    _, (cap,) = load_wrdata(path, 1)
    if np.any(cap <= 0):
        raise MeasureError(f"{path}: capacitance not positive")
    return float(np.mean(cap))


def read_curves(folder):
    """{band: [(vtune, frequency in Hz), ...]} for the bands tuned over 17 points."""
    return {band: [read_point(folder, band, point) for point in range(CURVE_POINTS)]
            for band in CURVE_BANDS}


def curve_figures(curves):
    """Kvco between neighbouring points of each tuning curve (frequencies in Hz, volts).

    The least and greatest slope over every curve, the worst band's greatest over least,
    and the slope at the middle point of the middle band by central difference.
    """
    if not curves:
        raise MeasureError("no tuning curves")
    slopes, spreads = [], []
    for band, curve in sorted(curves.items()):
        if len(curve) < 3:
            raise MeasureError(f"band {band}: a curve needs at least three points")
        tune = np.array([point[0] for point in curve])
        freq = np.array([point[1] for point in curve])
        if np.any(np.diff(tune) <= 0):
            raise MeasureError(f"band {band}: tuning points are not increasing")
        slope = np.diff(freq) / np.diff(tune)
        slopes.append(slope)
        # a flat or backward step has no finite spread: the least slope shows it instead
        spreads.append(slope.max() / slope.min() if slope.min() > 0 else np.inf)
    every = np.concatenate(slopes)
    bands = sorted(curves)
    middle = curves[bands[len(bands) // 2]]
    centre = len(middle) // 2
    kvco_mid = (middle[centre + 1][1] - middle[centre - 1][1]) / (middle[centre + 1][0] - middle[centre - 1][0])
    figures = {
        "kvco_window_min_mhz_per_v": every.min() / 1e6,
        "kvco_max_mhz_per_v": every.max() / 1e6,
        "kvco_vmid_mhz_per_v": kvco_mid / 1e6,
    }
    if np.isfinite(max(spreads)):
        figures["kvco_spread"] = max(spreads)
        figures["kvco_ratio"] = every.max() / every.min()
    return figures


def tone_amplitude(time, value, freq, start):
    """Amplitude of the component of `value` at `freq` over whole periods from `start` to the end."""
    time, value = np.asarray(time), np.asarray(value)
    periods = np.floor((time[-1] - start) * freq)
    if periods < 4:
        raise MeasureError(f"only {periods:.0f} periods of {freq:.4g} Hz to measure")
    stop = start + periods / freq
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside] - np.mean(value[inside])
    phase = np.exp(-2j * np.pi * freq * t)
    return float(2 * abs(np.trapezoid(v * phase, t)) / (t[-1] - t[0]))


def vtune_ripple(folder):
    """Amplitude at twice the carrier on the filter side of vtune, in V, from band 8 at vmid."""
    time, tank, _, vtune = read_run(Path(folder) / NOMINAL)
    start = time[-1] - 0.4 * (time[-1] - time[0])
    carrier = frequency(time, tank, 0.0, start=start)
    return tone_amplitude(time, vtune, 2 * carrier, start)


def read_supply_sine(folder):
    """Pushing (MHz/V), buffer delay (ps/V), the sine and the tank's drift over the fit, from the
    two supply runs' files."""
    figures = supply_response_file(folder)
    return {
        "pushing_mhz_per_v": figures["pushing_hz_per_v"] / 1e6,
        "buffer_delay_ps_per_v": figures["buffer_s_per_v"] * 1e12,
        "supply_sine_mv": figures["supply_pp_v"] * 1e3,
        "supply_tone_khz": figures["tone_hz"] / 1e3,
        "supply_drift_khz": figures["drift_hz"] / 1e3,
    }


def swing_per_side(folder):
    """Tank amplitude per side in V over the settled part of band 8 at vmid."""
    time, tank, _, _ = read_run(Path(folder) / NOMINAL)
    settled = tank[time >= time[-1] - 0.4 * (time[-1] - time[0])]
    return float(0.25 * (settled.max() - settled.min()))


# columns of the stress runs' files, as benches/vco.sp writes them
STRESS_BITS = 4
STRESS_SEGMENTS = 5
STRESS_COLUMNS = (["outp", "outn"]
                  + [f"{name}{bit}" for bit in range(STRESS_BITS) for name in ("dp", "dn", "g")]
                  + [f"gp{segment}" for segment in range(STRESS_SEGMENTS)]
                  + [f"gn{segment}" for segment in range(STRESS_SEGMENTS)]
                  + ["wells"])
STRESS_ENDS = {"cold": -40, "hot": 125}


def read_stress(path):
    """{column: wave} of one stress run over its settled second half, checked for settling.

    The tank's peak-to-peak over the last quarter must agree with the quarter before within 5%,
    or the swing is still growing and the peaks would read low.
    """
    time, waves = load_wrdata(path, len(STRESS_COLUMNS))
    tank = waves[0] - waves[1]
    span = time[-1] - time[0]
    last = time >= time[-1] - 0.25 * span
    before = (time >= time[-1] - 0.5 * span) & ~last
    swings = [np.ptp(tank[part]) for part in (before, last)]
    if swings[1] < 0.2:
        raise MeasureError(f"{path}: tank swing {swings[1]:.3g} V, not oscillating")
    if abs(swings[1] - swings[0]) > 0.05 * swings[1]:
        raise MeasureError(f"{path}: swing not settled ({swings[0]:.3g} then {swings[1]:.3g} V pp)")
    settled = time >= time[-1] - 0.5 * span
    return {name: wave[settled] for name, wave in zip(STRESS_COLUMNS, waves)}


def switch_stress(waves):
    """{bit: (drain-source, drain-gate) peak in V} of the bank's switches, all off.

    The two diffusions are drain and source in turn, so drain-gate covers gate-source too.
    """
    figures = {}
    for bit in range(STRESS_BITS):
        plus, minus, gate = waves[f"dp{bit}"], waves[f"dn{bit}"], waves[f"g{bit}"]
        across = float(np.max(np.abs(plus - minus)))
        to_gate = float(max(np.max(np.abs(plus - gate)), np.max(np.abs(minus - gate))))
        figures[bit] = (across, to_gate)
    return figures


def varactor_stress(waves):
    """{segment: gate-to-well peak in V} of the varactor, the worse side of each pair."""
    wells = waves["wells"]
    return {segment: float(max(np.max(np.abs(waves[f"gp{segment}"] - wells)),
                               np.max(np.abs(waves[f"gn{segment}"] - wells))))
            for segment in range(STRESS_SEGMENTS)}


def stress_figures(runs):
    """Worst switch and varactor voltages over the stress runs, with where they occur.

    `runs` is {temperature in C: {column: wave}}. The switch figure is the larger of its
    drain-source and drain-gate peaks. The least diffusion voltage shows how near an off
    switch's drain comes to forward-biasing its junction or turning the switch on.
    """
    if not runs:
        raise MeasureError("no stress runs")
    switch, varactor, lowest = [], [], []
    for temp, waves in runs.items():
        for bit, (across, to_gate) in switch_stress(waves).items():
            switch.append((max(across, to_gate), across, to_gate, bit, temp))
        for segment, value in varactor_stress(waves).items():
            varactor.append((value, segment, temp))
        for bit in range(STRESS_BITS):
            lowest.append((float(min(waves[f"dp{bit}"].min(), waves[f"dn{bit}"].min())), bit, temp))
    worst_switch = max(switch, key=lambda item: item[0])
    worst_varactor = max(varactor, key=lambda item: item[0])
    return {
        "stress_switch_max_v": worst_switch[0],
        "stress_switch_max_bit": worst_switch[3],
        "stress_switch_max_temp_c": worst_switch[4],
        "stress_switch_ds_max_v": max(item[1] for item in switch),
        "stress_switch_dg_max_v": max(item[2] for item in switch),
        "stress_switch_drain_min_v": min(item[0] for item in lowest),
        "stress_varactor_max_v": worst_varactor[0],
        "stress_varactor_max_segment": worst_varactor[1],
        "stress_varactor_max_temp_c": worst_varactor[2],
        "stress_tank_peak_v": max(float(max(waves["outp"].max(), waves["outn"].max())) for waves in runs.values()),
    }


def read_stress_runs(folder):
    """Stress figures from both temperature ends' files."""
    return stress_figures({temp: read_stress(Path(folder) / f"stress_{end}.dat")
                           for end, temp in STRESS_ENDS.items()})
