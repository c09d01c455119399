# ##############################################################################
# cell_writer.py  command line of the netlist generators
# ##############################################################################
import argparse
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_cell(cell, netlist):
    """Write netlist() to cells/CELL.spice, or to --output."""
    parser = argparse.ArgumentParser(description=f"write the {cell} netlist")
    parser.add_argument("--output", default=os.path.join(ROOT, "cells", f"{cell}.spice"))
    args = parser.parse_args()
    with open(args.output, "w") as handle:
        handle.write(netlist())
