"""make crossings: the crossing corners and the reading of signoff sim's rows."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402


def test_crossings_cover_both_passive_ends_and_both_device_corners():
    names = crossings.crossing_names()
    assert names == ["ss_1v71_rc_high", "ss_1v71_rc_low", "ff_1v71_rc_low", "ff_1v89_rc_high"]


def test_rows_are_read_from_signoff_output():
    output = ("row band_reach, missed on the schematic: -20.6 MHz (at least 0) at ss_1v71_rc_high temp=-40\n"
              "Error: 2205.14 out of range for cosh\n"
              "row range_low, met on the schematic: 2.25 GHz (at most 2.34) at ss_1v71_rc_high temp=125\n")
    rows = [match.groups() for match in map(crossings.ROW.match, output.splitlines()) if match]
    assert [name for name, _ in rows] == ["band_reach", "range_low"]
    assert "missed" in rows[0][1] and "met" in rows[1][1]


def test_verdict_needs_a_measured_row():
    measured = [("range_low", "met on the schematic: 2.25 GHz")]
    unmeasured = [("range_low", "not measured: 1 of 1 runs gave no value")]
    assert crossings.verdict(1, measured) == "ran"
    assert crossings.verdict(0, measured) == "ran"
    assert crossings.verdict(1, unmeasured).startswith("no figures")
    assert crossings.verdict(1, []).startswith("no figures")
    assert crossings.verdict(2, measured).startswith("no figures")
    assert crossings.verdict(124, measured).startswith("no figures")


def test_deck_benches_have_rows_of_their_own():
    import tomllib
    with open(crossings.ROOT / crossings.CONFIG, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    benches = {row["figure"].split(".")[0] for row in rows}
    assert set(crossings.DECK_BENCHES) <= benches
