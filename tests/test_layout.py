import os
import re
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


BLOCKS = {
    "hawkecho_core": ("core.py", "core.spice"),
    "hawkecho_postamp": ("postamp.py", "postamp.spice"),
    "hawkecho_bias": ("bias.py", "bias.spice"),
    "hawkecho_detector": ("detector.py", "detector.spice"),
    "hawkecho": ("hawkecho.py", "hawkecho.spice"),
}


def ports(cell, schematic):
    with open(os.path.join(ROOT, "cells", schematic)) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M)
    return match.group(1).split()


@pytest.mark.parametrize("cell", list(BLOCKS))
def test_every_port_labelled_in_the_top_cell(cell, tmp_path):
    script, schematic = BLOCKS[cell]
    gds = tmp_path / f"{cell}.gds"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", script), str(gds)], check=True, cwd=ROOT)
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    assert [top.name for top in tops] == [cell]
    labels = {label.text for label in tops[0].labels}
    missing = [port for port in ports(cell, schematic) if port not in labels]
    assert not missing, f"pins without a label in {cell}: {missing}"


def test_cell_names_unique_across_the_macro(tmp_path):
    gds = tmp_path / "hawkecho.gds"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "hawkecho.py"), str(gds)], check=True, cwd=ROOT)
    names = [cell.name for cell in gdstk.read_gds(str(gds)).cells]
    assert len(names) == len(set(names))


def quadrature_plan():
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    import quadrature

    return quadrature


def schematic_units():
    with open(os.path.join(ROOT, "cells", "quadrature.spice")) as handle:
        lines = [line.split() for line in handle if line.startswith("xu")]
    counts = {}
    for fields in lines:
        counts[fields[2]] = counts.get(fields[2], 0) + 1
    return counts


def test_quadrature_array_holds_the_schematic_units():
    quadrature = quadrature_plan()
    drawn = {}
    for bit in quadrature.ROW_0 + quadrature.ROW_1:
        name = "ph" if bit == "h" else f"p{bit}"
        drawn[name] = drawn.get(name, 0) + 1
    assert drawn == schematic_units()


def test_quadrature_bits_share_the_array_centre():
    quadrature = quadrature_plan()
    centre = ((quadrature.COLUMNS - 1) / 2, 0.5)
    for bit in (4, 3, 2, 1):
        sites = [(column, row) for row, bits in enumerate((quadrature.ROW_0, quadrature.ROW_1))
                 for column, value in enumerate(bits) if value == bit]
        assert len(sites) == 2 ** bit
        centroid = (sum(s[0] for s in sites) / len(sites), sum(s[1] for s in sites) / len(sites))
        assert centroid == centre, f"bit {bit} centres at {centroid}"
