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


# bench devices copied from a schematic: name prefix, schematic, and how many copies one bench device stands for
COPIED = {"xbias_": ("hs_bias", 1), "xcdac_": ("hs_dac_coarse", 1), "xfdac_": ("hs_dac_fine", 1), "xtap_": ("hs_d2s", 3)}
SIZES = ("w", "l", "ad", "as", "pd", "ps")


def kit_devices(lines):
    """Device name to its model and parameters, for the x lines among lines."""
    found = {}
    for line in lines:
        if not line.startswith("x"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        found[words[0]] = (model, params)
    return found


def deck_lines(path):
    return [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]


def copy_errors(lines):
    """Every bench device whose model or size differs from the schematic device that it copies.

    A coded dac group (src, cas, sw_out, sw_dump) copies bit 0 with the units of every bit added up.
    """
    errors = []
    for name, (model, params) in kit_devices(lines).items():
        prefix = next((p for p in COPIED if name.startswith(p)), None)
        if prefix is None:
            continue
        cell, copies = COPIED[prefix]
        schematic = kit_devices(subcircuits(ROOT / f"cells/{cell}.spice")[cell])
        short = name[len(prefix):]
        if cell.startswith("hs_dac") and f"x{short}0" in schematic:
            bits = [key for key in schematic if re.fullmatch(f"x{short}\\d", key)]
            source = schematic[f"x{short}0"]
            units = sum(int(schematic[key][1].get("m", 1)) for key in bits)
        elif f"x{short}" in schematic:
            source = schematic[f"x{short}"]
            units = int(source[1].get("m", 1))
        else:
            errors.append(f"{name}: no x{short} in {cell}")
            continue
        if model != source[0]:
            errors.append(f"{name}: {model} against {source[0]}")
        for size in SIZES:
            if params.get(size) != source[1].get(size):
                errors.append(f"{name}: {size}={params.get(size)} against {source[1].get(size)}")
        if int(params.get("m", 1)) != units*copies or params.get("mult", "1") != params.get("m", "1"):
            errors.append(f"{name}: m={params.get('m')} against {units*copies}")
    return errors


def test_bench_bias_has_the_schematic_sizes():
    lines = deck_lines(ROOT / "benches/bench_bias.spice")
    assert len(kit_devices(lines)) > 40
    assert copy_errors(lines) == []


def test_ring_bench_taps_have_the_schematic_sizes():
    lines = [line for line in deck_lines(ROOT / "benches/ring_frequency.sp") if line.startswith("xtap_")]
    assert len(lines) == 7
    assert copy_errors(lines) == []


def test_bench_bias_copies_every_bias_device_but_the_shaper_bias():
    copied = {"x" + name[len("xbias_"):] for name in kit_devices(deck_lines(ROOT / "benches/bench_bias.spice"))
              if name.startswith("xbias_")}
    schematic = set(kit_devices(subcircuits(ROOT / "cells/hs_bias.spice")["hs_bias"]))
    assert schematic - copied == {"xslew_src", "xslew_diode"}
    assert copied <= schematic


def test_copy_errors_finds_a_changed_size_model_or_unit_count():
    lines = deck_lines(ROOT / "benches/bench_bias.spice")
    wider = [line.replace("w=3.2 ", "w=3.3 ") if line.startswith("xbias_coarse_diode") else line for line in lines]
    assert copy_errors(wider) == ["xbias_coarse_diode: w=3.3 against 3.2"]
    lvt = [line.replace("nfet_01v8 ", "nfet_01v8_lvt ") if line.startswith("xbias_fine_ref") else line
           for line in lines]
    assert copy_errors(lvt) == ["xbias_fine_ref: sky130_fd_pr__nfet_01v8_lvt against sky130_fd_pr__nfet_01v8"]
    fewer = [line.replace("mult=255 m=255", "mult=127 m=127") if line.startswith("xfdac_src") else line
             for line in lines]
    assert copy_errors(fewer) == ["xfdac_src: m=127 against 255"]
    unknown = lines + ["xbias_extra a b c d sky130_fd_pr__nfet_01v8 w=1 l=1"]
    assert copy_errors(unknown) == ["xbias_extra: no xextra in hs_bias"]
