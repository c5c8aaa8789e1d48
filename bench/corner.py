"""The corner that signoff runs a command bench at, from the environment that it sets."""

import os
import sys
from pathlib import Path


def settings(bench):
    """Corner name, supplies, temperature, run folder, model header and netlist; a bench run outside signoff
    stops here."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vrail": float(os.environ["SIGNOFF_VRAIL"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
    except KeyError as missing:
        print(f"{bench}: {missing} is not set; run this bench through signoff", file=sys.stderr)
        sys.exit(1)
