"""Drivers of named nets in a Yosys JSON netlist."""

import json
from pathlib import Path

from lonsac.measure import MeasureError


def flop_type(cell_type):
    """True for Yosys's flip-flop cells, fine-grained ($_DFF_PN0_) or coarse ($adff)."""
    fine = ("$_DFF_", "$_DFFE_", "$_SDFF_", "$_SDFFE_", "$_SDFFCE_", "$_DFFSR_", "$_DFFSRE_",
            "$_ALDFF_", "$_ALDFFE_")
    coarse = {"$dff", "$dffe", "$adff", "$adffe", "$sdff", "$sdffe", "$sdffce", "$dffsr", "$dffsre",
              "$aldff", "$aldffe"}
    return cell_type.startswith(fine) or cell_type in coarse


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no netlist")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise MeasureError(f"{path}: unreadable netlist ({err})") from err


def non_flop_bits(netlist, module, names):
    """Bits of each named net that no flip-flop output drives, as {name: [(bit index, driver)]}.

    A bit driven by a gate, a module input or a constant counts, and so does one nothing drives.
    A name missing from the module is an error.
    """
    try:
        body = netlist["modules"][module]
    except KeyError:
        raise MeasureError(f"the netlist has no module {module}") from None
    drivers = {}
    for name, cell in body.get("cells", {}).items():
        directions = cell.get("port_directions", {})
        for port, bits in cell.get("connections", {}).items():
            if directions.get(port) == "output":
                for bit in bits:
                    if isinstance(bit, int):
                        drivers[bit] = (cell["type"], port)
    for name, port in body.get("ports", {}).items():
        if port.get("direction") == "input":
            for bit in port["bits"]:
                if isinstance(bit, int):
                    drivers[bit] = ("input", name)
    found = {}
    for name in names:
        net = body.get("netnames", {}).get(name)
        if net is None:
            raise MeasureError(f"module {module} has no net {name}")
        bad = []
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int):
                bad.append((index, f"constant {bit}"))
                continue
            driver = drivers.get(bit)
            if driver is None:
                bad.append((index, "nothing"))
            elif not (flop_type(driver[0]) and driver[1] == "Q"):
                bad.append((index, f"{driver[0]} {driver[1]}"))
        found[name] = bad
    return found
