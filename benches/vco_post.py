"""Figures of the VCO bench, read from the wrdata files the deck leaves in this folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from lonsac.measure import MeasureError, figure_line
from lonsac.vco_figures import (band_figures, curve_figures, reach_margin, read_band_table, read_curves,
                                read_drift, read_stress_runs, read_supply_sine, swing_per_side, vtune_ripple,
                                wells_capacitance)


def main(folder=None, supply=True):
    # benches/vco.py passes its run folder; alone, the folder given or SIGNOFF_DIR
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = band_figures(read_band_table(folder))
        figures.update(curve_figures(read_curves(folder)))
        figures["wells_cap_pf"] = wells_capacitance(folder) * 1e12
        figures["vtune_2f0_mv"] = vtune_ripple(folder) * 1e3
        figures["swing_per_side_v"] = swing_per_side(folder)
        if supply:
            figures.update(read_supply_sine(folder))
        drift = read_drift(folder)
        figures["drift_mhz"] = drift
        figures["reach_margin_mhz"] = reach_margin(figures, abs(drift))
        figures.update(read_stress_runs(folder))
        lines = [figure_line(name, value) for name, value in figures.items()]
    except MeasureError as err:
        print(f"vco_post: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
