#!/usr/bin/env python3
"""OpenROAD flow bench of the SAR logic"""

import importlib.util
import os
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow" / "iglrefcal_sar"
KEPT = ["sta_slow.log", "sta_fast.log", "power_fast.log", "power_hot.log", "antennas.log", "antennas.rpt",
        "reports/sky130hd/iglrefcal_sar/base/5_route_drc.rpt"]

# Load flow/flow.py by path, since this file has the same module name
specification = importlib.util.spec_from_file_location("sar_flow", ROOT / "flow" / "flow.py")
sar_flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sar_flow)


def main():
    place = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    try:
        if not place:
            raise sar_flow.FlowError("no run folder: set SIGNOFF_DIR or give one")
        place = pathlib.Path(place)
        place.mkdir(parents=True, exist_ok=True)
        result = sar_flow.measure(WORK)

        # Keep the reports that the figures come from
        for name in KEPT:
            shutil.copy(WORK / name, place / pathlib.Path(name).name)
    except (sar_flow.FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
    sar_flow.report(*result)


if __name__ == "__main__":
    main()
