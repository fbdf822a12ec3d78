import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subcircuits(path):
    """Subcircuit name to its device lines, comments and blank lines left out."""
    found = {}
    name = None
    for line in Path(path).read_text().splitlines():
        if line.startswith(".subckt "):
            name = line.split()[1]
            found[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name and line.strip() and not line.startswith("*"):
            found[name].append(line)
    return found


def test_estimate_devices_are_the_drawn_schematics():
    estimate = subcircuits(ROOT / "netlists/hs_ring_estimate.spice")
    for cell in ["hs_delay_cell", "hs_mux"]:
        drawn = subcircuits(ROOT / f"cells/{cell}.spice")[cell]
        kept = [line for line in estimate[f"{cell}_estimate"] if not line.startswith("cwire")]
        assert kept == drawn, cell


def test_estimate_ring_wires_as_the_drawn_ring():
    drawn = subcircuits(ROOT / "cells/hs_ring.spice")["hs_ring"]
    estimate = subcircuits(ROOT / "netlists/hs_ring_estimate.spice")["hs_ring_estimate"]
    renamed = [re.sub(r" (hs_\w+)_estimate wire=\{wire\}$", r" \1", line) for line in estimate]
    assert renamed == drawn


def test_drawn_cells_carry_no_ideal_elements():
    for cell in ["hs_delay_cell", "hs_mux", "hs_ring"]:
        for line in subcircuits(ROOT / f"cells/{cell}.spice")[cell]:
            assert line[0].lower() == "x", (cell, line)
