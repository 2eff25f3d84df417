import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STA = (CASES / "flow_sta.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
DRC = (CASES / "flow_drc.rpt").read_text()
DEF = (CASES / "flow_final.def").read_text()


def replace_section(text, name, body):
    parts = flow.sections(text)
    parts[name] = body
    return "\n".join(f"== {key}\n{value}" for key, value in parts.items())


# timing

def test_corner_known_answer():
    figures = flow.corner_figures(STA)
    assert figures == {"setup": pytest.approx(-0.1234), "hold": pytest.approx(0.0567), "derate": pytest.approx(5.0)}


def test_negative_slack_keeps_its_sign():
    setup, hold = flow.worst_slacks("worst slack max 0.1234\nworst slack min -0.0567\n")
    assert (setup, hold) == (pytest.approx(0.1234), pytest.approx(-0.0567))


def test_derate_of_ten_percent_reads_ten():
    parts = flow.sections(STA)
    doubled = parts["derated max"].replace("2.1000000", "2.2000000")
    assert flow.derate_pct(doubled, parts["underated max"], "max") == pytest.approx(10.0)


def test_falling_launch_edge_counts_from_the_edge():
    parts = flow.sections((CASES / "flow_fall_edge.log").read_text())
    assert flow.path_arrival(parts["derated"])[3] == pytest.approx(2.1)
    assert flow.derate_pct(parts["derated"], parts["underated"], "max") == pytest.approx(5.0)


def test_swapped_derate_is_refused():
    parts = flow.sections(STA)
    with pytest.raises(flow.BenchError):
        flow.derate_pct(parts["underated max"], parts["derated max"], "max")
    with pytest.raises(flow.BenchError):
        flow.derate_pct(parts["underated min"], parts["derated min"], "min")


def test_early_path_in_the_late_place_is_refused():
    parts = flow.sections(STA)
    with pytest.raises(flow.BenchError):
        flow.derate_pct(parts["derated min"], parts["underated min"], "max")


def test_derate_of_two_different_paths_is_refused():
    parts = flow.sections(STA)
    moved = parts["underated max"].replace("Endpoint: b_reg/D", "Endpoint: g_reg/D")
    with pytest.raises(flow.BenchError):
        flow.derate_pct(parts["derated max"], moved, "max")


@pytest.mark.parametrize("late, early", [("2.1000000", "1.9200000"), ("2.0800000", "1.9000000")])
def test_corner_derate_is_the_lesser_side(late, early):
    text = STA.replace("2.1000000", late).replace("1.9000000", early)
    assert flow.corner_figures(text)["derate"] == pytest.approx(4.0)


@pytest.mark.parametrize("values", [[5.0, 4.2], [4.2, 5.0]])
def test_least_in_both_orders(values):
    assert flow.least(values) == 4.2


def test_least_refuses_a_missing_figure():
    with pytest.raises(flow.BenchError):
        flow.least([5.0, None])
    with pytest.raises(flow.BenchError):
        flow.least([])


@pytest.mark.parametrize("text", [
    STA.replace("worst slack min 0.0567", "worst slack min n/a"),
    STA.replace("worst slack min 0.0567\n", ""),
    STA.replace("worst slack min 0.0567", "worst slack min 0.0567\nworst slack min 0.0600"),
    STA.replace("== underated min", "== other"),
    STA.replace("data arrival time", "arrival"),
    "Error: sky130_fd_sc_hd__ss_100C_1v60.lib line 1, syntax error\n" + STA,
    replace_section(STA, "check_setup", "Warning: There are 2 unconstrained endpoints."),
    "",
])
def test_garbled_timing_log_fails(text):
    with pytest.raises(flow.BenchError):
        flow.corner_figures(text)


# routing

def test_route_known_answer():
    assert flow.drc_count(DRC, ROUTE) == 2
    assert flow.antenna_count(ROUTE) == 1
    assert flow.unrouted_count(DEF) == 1


def test_empty_drc_report_with_a_clean_log():
    assert flow.drc_count("", ROUTE.replace("= 2.", "= 0.")) == 0


@pytest.mark.parametrize("report, log", [
    (DRC, ROUTE.replace("= 2.", "= 1.")),
    ("", ROUTE),
    (DRC, ROUTE.replace("[INFO DRT-0199]", "[INFO DRT-0000]")),
    (DRC, ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", "")),
])
def test_drc_disagreement_or_missing_count_fails(report, log):
    with pytest.raises(flow.BenchError):
        flow.drc_count(report, log)


def test_missing_antenna_check_fails():
    with pytest.raises(flow.BenchError):
        flow.antenna_count(ROUTE.replace("ANT-0002", "ANT-0000"))


@pytest.mark.parametrize("text", [DEF.replace("NETS 4 ;", "NETS 5 ;"), DEF.replace("END NETS", "END"),
                                  DEF.replace("    - pslverr", "    pslverr")])
def test_garbled_def_fails(text):
    with pytest.raises(flow.BenchError):
        flow.unrouted_count(text)


def test_cells_leave_out_taps():
    metrics = {"finish__design__instance__count__stdcell": 5376,
               "finish__design__instance__count__class:tap_cell": 969}
    assert flow.cell_count(metrics) == 4407
    with pytest.raises(flow.BenchError):
        flow.cell_count({"finish__design__instance__count__stdcell": 5376})


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read(tmp_path / "5_route_drc.rpt")
