import numpy as np
import pytest

from lonsac.measure import (MeasureError, crossings, figure_line, frequency,
                            load_wrdata, period_spread, samples)


def sine(freq, stop=20e-9, step=5e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, 0.9 + 0.5 * np.sin(2 * np.pi * freq * time + phase)


def test_frequency_of_known_sine():
    time, value = sine(2.4e9)
    assert frequency(time, value, 0.9) == pytest.approx(2.4e9, rel=1e-4)


def test_frequency_tells_factor_of_two():
    time, value = sine(1.2e9)
    assert frequency(time, value, 0.9) == pytest.approx(1.2e9, rel=1e-4)


def test_rising_and_falling_edges_differ():
    time, value = sine(1e9, phase=0.3)
    rise = crossings(time, value, 0.9, rising=True)
    fall = crossings(time, value, 0.9, rising=False)
    # a rising zero crossing of sin(wt + 0.3) lies at (2 pi k - 0.3) / w
    assert rise[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * 1e9), abs=1e-13)
    assert fall[0] == pytest.approx((np.pi - 0.3) / (2 * np.pi * 1e9), abs=1e-13)


def test_edge_count_of_square_wave():
    time = np.linspace(0, 99.95e-9, 100001)
    value = np.where((time * 1e8) % 1 < 0.5, 1.8, 0.0)
    assert len(crossings(time, value, 0.9)) == 9


def test_too_few_edges_fail():
    time, value = sine(1e8, stop=20e-9)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.9)


def test_flat_signal_fails():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasureError):
        frequency(time, np.full_like(time, 0.3), 0.9)


def test_period_spread_of_steady_and_stepped_clock():
    time, value = sine(1e9)
    assert period_spread(time, value, 0.9) < 1e-13
    time = np.arange(0, 40e-9, 1e-12)
    phase = np.where(time < 20e-9, 1e9 * time, 1e9 * 20e-9 + 0.5e9 * (time - 20e-9))
    value = np.sin(2 * np.pi * phase)
    assert period_spread(time, value, 0.0) == pytest.approx(1e-9, rel=1e-2)


def test_wrdata_round_trip(tmp_path):
    time, value = sine(1e9, stop=5e-9)
    path = tmp_path / "v.dat"
    np.savetxt(path, np.column_stack([time, value, time, 2 * value]))
    read_time, (first, second) = load_wrdata(path, 2)
    assert np.allclose(read_time, time) and np.allclose(second, 2 * first)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "none.dat", 1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1\n1e-9 nan\n2e-9 oops\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, 1)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, 2)


def test_figure_line_refuses_nan():
    assert figure_line("f_low_ghz", 2.3) == "f_low_ghz = 2.3"
    with pytest.raises(MeasureError):
        figure_line("f_low_ghz", float("nan"))


def write_raw(path, names, rows, points=None):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    header = ("\n".join(lines) + "\nBinary:\n").encode()
    path.write_bytes(header + np.asarray(rows, dtype="<f8").tobytes())


def test_raw_round_trip(tmp_path):
    from lonsac.measure import load_raw
    time, value = sine(1e9, stop=5e-9)
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(clk)", "v(ref)"], np.column_stack([time, value, -value]))
    table = load_raw(path)
    assert np.allclose(table["time"], time)
    assert np.allclose(table["v(ref)"], -table["v(clk)"])
    assert frequency(table["time"], table["v(clk)"], 0.9) == pytest.approx(1e9, rel=1e-4)


def test_truncated_raw_fails(tmp_path):
    from lonsac.measure import load_raw
    time, value = sine(1e9, stop=5e-9)
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(clk)"], np.column_stack([time, value]), points=len(time) + 5)
    with pytest.raises(MeasureError):
        load_raw(path)
    path.write_text("Title: text only\n")
    with pytest.raises(MeasureError):
        load_raw(path)


def test_wrdata_repeats_dropped_but_disorder_fails(tmp_path):
    import numpy as np
    import pytest
    from lonsac.measure import MeasureError, load_wrdata
    path = tmp_path / "run.dat"
    rows = [[0.0, 0.0], [1e-9, 1.0], [2e-9, 2.0], [2e-9, 3.0]]
    np.savetxt(path, rows)
    time, (value,) = load_wrdata(path, 1, drop_repeats=True)
    assert list(time) == [0.0, 1e-9, 2e-9] and value[-1] == 3.0
    with pytest.raises(MeasureError, match="not increasing"):
        load_wrdata(path, 1)
    np.savetxt(path, [[0.0, 0.0], [2e-9, 1.0], [1e-9, 2.0], [3e-9, 3.0]])
    with pytest.raises(MeasureError, match="not increasing"):
        load_wrdata(path, 1, drop_repeats=True)


def test_samples_checks_shape_count_and_finiteness():
    time, value = samples([0, 1, 2], [3, 4, 5], least=3, what="time and value")
    assert time.dtype == float and value.tolist() == [3.0, 4.0, 5.0]
    with pytest.raises(MeasureError, match="differ in length"):
        samples([0, 1, 2], [3, 4])
    with pytest.raises(MeasureError, match="fewer than 3"):
        samples([0, 1], [3, 4], least=3)
    with pytest.raises(MeasureError, match="non-finite"):
        samples([0, 1, 2], [3, float("nan"), 5])
    with pytest.raises(MeasureError, match="differ in length"):
        samples([[0, 1], [2, 3]], [[0, 1], [2, 3]])
