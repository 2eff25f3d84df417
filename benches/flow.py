#!/usr/bin/env python3
"""Flow bench: lonsac_ctrl through flow/run.sh, then OpenSTA on the routed block at each Liberty corner."""

import contextlib
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from lonsac.measure import MeasureError, figure_line  # noqa: E402
from lonsac.spice import background, slot  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CORNERS = ["slow", "fast"]
# flow/run.sh gives OpenROAD two threads, so the bench holds two slots of the simulator pool
SLOTS = 2
STAGE = "sky130hd/lonsac_ctrl/base"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class BenchError(RuntimeError):
    pass


# OpenSTA log

def sections(text):
    """The log of flow/sta.tcl cut at its '== name' lines. Anything before the first is refused,
    since reading the netlist, the parasitics and the SDC must print nothing."""
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (.+)", line.strip())
        if marker:
            name = marker.group(1)
            if name in found:
                raise BenchError(f"section {name} twice in the timing log")
            found[name] = []
        elif name is None:
            if line.strip():
                raise BenchError(f"timing log before its first section: {line.strip()}")
        else:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(parts, name):
    if name not in parts:
        raise BenchError(f"the timing log has no section {name}")
    return parts[name]


def worst_slacks(text):
    """(setup, hold) worst slack in ns from report_worst_slack -max and -min, every line read."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) " + NUMBER, line.strip())
        if not match:
            raise BenchError(f"unparsed line in the worst slacks: {line.strip()}")
        if match.group(1) in values:
            raise BenchError(f"worst slack {match.group(1)} twice")
        values[match.group(1)] = float(match.group(2))
    for side in ("max", "min"):
        if side not in values:
            raise BenchError(f"no worst slack {side}")
    return values["max"], values["min"]


def path_arrival(text):
    """(startpoint, endpoint, path type, arrival after the launch edge) of one full path report."""
    start = re.search(r"^Startpoint: (\S+)", text, re.M)
    end = re.search(r"^Endpoint: (\S+)", text, re.M)
    kind = re.search(r"^Path Type: (max|min)\s*$", text, re.M)
    launch = re.search(r"^\s*" + NUMBER + r"\s+" + NUMBER + r"\s+clock \S+ \((?:rise|fall) edge\)\s*$", text, re.M)
    arrival = re.search(r"^\s*" + NUMBER + r"\s+data arrival time\s*$", text, re.M)
    if not (start and end and kind and launch and arrival):
        raise BenchError("a path report without its startpoint, endpoint, type, launch edge or arrival")
    if launch.start() > arrival.start():
        raise BenchError("the path report's arrival comes before its launch edge")
    return start.group(1), end.group(1), kind.group(1), float(arrival.group(1)) - float(launch.group(2))


def derate_pct(derated, plain, side):
    """Derate in percent from one path with and without set_timing_derate: late (max) paths must
    come out longer and early (min) paths shorter. The reports' seven digits on a path of about a
    nanosecond give the ratio to 1e-6, so the figure is rounded to a thousandth of a percent."""
    first = path_arrival(derated)
    second = path_arrival(plain)
    if first[:3] != second[:3]:
        raise BenchError(f"the derate compares two different paths: {first[:3]} and {second[:3]}")
    if first[2] != side:
        raise BenchError(f"a {first[2]} path where a {side} path was asked for")
    if not second[3] > 0:
        raise BenchError(f"the underated path arrives at {second[3]} ns")
    ratio = first[3] / second[3]
    pct = 100 * (ratio - 1) if side == "max" else 100 * (1 - ratio)
    if not pct > 0:
        raise BenchError(f"the {side} derate reads {ratio:.5f}, the wrong way")
    return round(pct, 3)


def least(values):
    """Worst of several figures where lower is worse. A missing one fails."""
    values = list(values)
    if not values or any(value is None for value in values):
        raise BenchError("a figure is missing from the worst-of")
    return min(values)


def corner_figures(text):
    """setup and hold worst slack and the least derate from one corner's timing log."""
    parts = sections(text)
    problems = section(parts, "check_setup").strip()
    if problems:
        raise BenchError(f"check_setup: {problems}")
    setup, hold = worst_slacks(section(parts, "worst slack"))
    late = derate_pct(section(parts, "derated max"), section(parts, "underated max"), "max")
    early = derate_pct(section(parts, "derated min"), section(parts, "underated min"), "min")
    return {"setup": setup, "hold": hold, "derate": least([late, early])}


# routing

def drc_count(report, log):
    """Detailed-route DRC violations: the route log's last count, which the report must agree with."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise BenchError("the route log gives no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise BenchError("the route log does not show detailed routing complete")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != int(counts[-1]):
        raise BenchError(f"the DRC report lists {listed} violations, the route log {counts[-1]}")
    return listed


def antenna_count(log):
    """Nets that break the antenna rule at the last check after detailed routing."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not counts:
        raise BenchError("the route log gives no antenna check")
    return int(counts[-1])


def unrouted_count(definition):
    """Signal nets of two or more connections with no routing in the final DEF."""
    block = re.search(r"^NETS (\d+) ;\s*$(.*?)^END NETS\s*$", definition, re.M | re.S)
    if not block:
        raise BenchError("the DEF has no NETS section")
    statements = [item.strip() for item in re.split(r";\s*$", block.group(2), flags=re.M) if item.strip()]
    if len(statements) != int(block.group(1)):
        raise BenchError(f"the DEF declares {block.group(1)} nets and holds {len(statements)}")
    unrouted = 0
    for statement in statements:
        if not statement.startswith("- "):
            raise BenchError(f"unparsed net in the DEF: {statement[:60]}")
        connections = re.findall(r"\(\s*\S+\s+\S+\s*\)", statement.split("+", 1)[0])
        if len(connections) >= 2 and not re.search(r"\+\s*ROUTED\b", statement):
            unrouted += 1
    return unrouted


def cell_count(metrics):
    """Standard cells of the finished block, tap cells left out (fill cells are not counted in it)."""
    try:
        cells = metrics["finish__design__instance__count__stdcell"]
        taps = metrics["finish__design__instance__count__class:tap_cell"]
    except KeyError as error:
        raise BenchError(f"the finish metrics have no {error}")
    return int(cells) - int(taps)


# runs

def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def flow_variable(name):
    run = subprocess.run(["make", "--no-print-directory", "-C", str(FLOW_HOME),
                          f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"LONSAC_ROOT={ROOT}",
                          "WORK_HOME=/nonexistent", f"print-{name}"],
                         capture_output=True, text=True)
    match = re.search(rf"^{name}: (\S+)\s*$", run.stdout, re.M)
    if run.returncode != 0 or not match:
        raise BenchError(f"the flow gives no {name}:\n{run.stdout}{run.stderr}")
    return match.group(1)


def whole_netlist(work, results):
    """The routed netlist with every cell. The flow's 6_final.v leaves out its physical-only cells,
    the antenna diodes among them, whose pins its SPEF still names."""
    read(results / "6_final.odb")
    netlist = work / "6_final_all_cells.v"
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_NETLIST=str(netlist))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / "netlist.tcl")],
                         capture_output=True, text=True, env=environment)
    (work / "netlist.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the netlist was not written, see {work / 'netlist.log'}")
    read(netlist)
    return netlist


def run_sta(work, results, netlist, corner):
    liberty = flow_variable(f"{corner.upper()}_LIB_FILES")
    environment = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_NETLIST=str(netlist),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(ROOT / "flow" / "lonsac_ctrl.sdc"))
    read(results / "6_final.spef")
    run = subprocess.run(["sta", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
                         capture_output=True, text=True, env=environment)
    log = work / f"sta_{corner}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise BenchError(f"OpenSTA at the {corner} corner failed, see {log}")
    return corner_figures(run.stdout)


def main():
    background()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow = work / "flow"
    results = flow / "results" / STAGE
    reports = flow / "reports" / STAGE
    logs = flow / "logs" / STAGE
    with contextlib.ExitStack() as held:
        for _ in range(SLOTS):
            held.enter_context(slot())
        with open(work / "flow.log", "w") as log:
            run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(flow)], stdout=log, stderr=subprocess.STDOUT)
        if run.returncode != 0:
            raise BenchError(f"the flow failed, see {work / 'flow.log'}")
        read(results / "6_final.gds")
        netlist = whole_netlist(work, results)
        timing = {corner: run_sta(work, results, netlist, corner) for corner in CORNERS}

    route_log = read(logs / "5_2_route.log")
    read(reports / "drt_antennas.log")
    drc = drc_count(read(reports / "5_route_drc.rpt"), route_log)
    antennas = antenna_count(route_log)
    unrouted = unrouted_count(read(results / "6_final.def"))
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise BenchError(f"the finish metrics are unreadable: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = []
    for corner in CORNERS:
        lines += [figure_line(f"setup_slack_{corner}_ns", timing[corner]["setup"]),
                  figure_line(f"hold_slack_{corner}_ns", timing[corner]["hold"])]
    lines += [figure_line("route_violations", drc + antennas + unrouted),
              figure_line("route_drc", drc),
              figure_line("route_antenna_nets", antennas),
              figure_line("route_unrouted_nets", unrouted),
              figure_line("derate_pct", least(timing[corner]["derate"] for corner in CORNERS)),
              figure_line("cells", cell_count(metrics)),
              figure_line("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
