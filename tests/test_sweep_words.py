import pytest

from lonsac.measure import MeasureError
from lonsac.model_figures import sweep_words


def params(step=20e6, base=2.25e9):
    values = {"vco_points": 3, "vmid_v": 0.9, "f_ref": 100e6}
    for k, level in enumerate((0.35, 0.9, 1.45)):
        values[f"vco_vt_{k}"] = level
        for band in range(16):
            values[f"vco_f_{band}_{k}"] = base + band * step + (level - 0.9) * 50e6
    return values


def test_grid_and_knees():
    words = sweep_words(params())
    grid = [round(23.4 + 0.05 * k, 6) for k in range(25)]
    assert all(word in words for word in grid)
    # bands at vmid: 2.25 GHz + 20 MHz a band; knees half-way, 0.1 MHz either side
    knees = [word for word in words if word not in grid]
    # bands 4 and 5 turn at 2.34 GHz, whose lower knee word lies under the range
    assert knees[0] == pytest.approx(23.401)
    assert knees[1:3] == pytest.approx([23.599, 23.601])
    assert knees[-1] == pytest.approx(24.599)
    assert len(knees) == 2 * 6
    assert all(23.4 <= word <= 24.6 for word in words)
    assert len(words) >= 25


def test_falling_bands_and_missing_parameters_fail():
    with pytest.raises(MeasureError, match="rise"):
        sweep_words(params(step=-20e6, base=2.6e9))
    broken = params()
    del broken["vmid_v"]
    with pytest.raises(MeasureError, match="vmid_v"):
        sweep_words(broken)
    broken = params()
    del broken["vco_f_7_1"]
    with pytest.raises(MeasureError):
        sweep_words(broken)
    with pytest.raises(MeasureError):
        sweep_words(params(), low=24.6, high=23.4)
