"""tools/implants.py: the enclosure of diffusion and tap by their implant (nsd.5a, psd.5a)."""

import os
import shutil
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import implants  # noqa: E402

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}


def layout(path, shapes, name="case"):
    """A one-cell GDS of (layer, x0, y0, x1, y1) rectangles in um."""
    cell = gdstk.Cell(name)
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return str(path)


def judged(path):
    return {rule: places for rule, _, _, places in implants.findings(path)}


def test_tap_enclosed_on_every_side_passes(tmp_path):
    path = layout(tmp_path / "a.gds", [("tap", 0, 0, 2, 0.5), ("nsdm", -0.125, -0.125, 2.125, 0.625)])
    assert judged(path) == {"nsd.5a": [], "psd.5a": []}


def test_flush_end_found_at_its_edge(tmp_path):
    path = layout(tmp_path / "a.gds", [("tap", 0, 0, 2, 0.5), ("nsdm", -0.125, -0.125, 2, 0.625)])
    assert judged(path) == {"nsd.5a": [(2.0, 0.25)], "psd.5a": []}


def test_half_the_enclosure_is_found_on_psdm(tmp_path):
    # 0.0625 um over the top edge of a p diffusion: half the rule, charged to psd.5a and not to nsd.5a
    path = layout(tmp_path / "a.gds", [("diff", 0, 0, 1, 0.5), ("psdm", -0.125, -0.125, 1.125, 0.5625)])
    assert judged(path) == {"nsd.5a": [], "psd.5a": [(0.5, 0.5)]}


def test_on_the_limit_passes_and_five_nm_inside_fails(tmp_path):
    good = layout(tmp_path / "good.gds", [("diff", 0, 0, 1, 0.5), ("nsdm", -0.125, -0.125, 1.125, 0.625)])
    short = layout(tmp_path / "short.gds", [("diff", 0, 0, 1, 0.5), ("nsdm", -0.12, -0.125, 1.125, 0.625)])
    assert judged(good)["nsd.5a"] == []
    assert judged(short)["nsd.5a"] == [(0.0, 0.25)]


def test_diffusion_crossing_the_implant_edge_is_found(tmp_path):
    # nsdm ends across the diffusion at x = 0.6: that edge of the n part is charged, the p part is not judged
    path = layout(tmp_path / "a.gds", [("diff", 0, 0, 1, 0.5), ("nsdm", -0.125, -0.125, 0.6, 0.625)])
    assert judged(path) == {"nsd.5a": [(0.6, 0.25)], "psd.5a": []}


def test_butting_edge_is_exempt_only_where_the_other_implant_butts(tmp_path):
    # n diffusion butted on its right by a p tap: the shared edge needs no enclosure, the others do
    butted = [("diff", 0, 0, 1, 0.5), ("nsdm", -0.125, -0.125, 1, 0.625),
              ("tap", 1, 0, 1.3, 0.5), ("psdm", 1, -0.125, 1.425, 0.625)]
    assert judged(layout(tmp_path / "butted.gds", butted)) == {"nsd.5a": [], "psd.5a": []}
    alone = butted[:2]
    assert judged(layout(tmp_path / "alone.gds", alone)) == {"nsd.5a": [(1.0, 0.25)], "psd.5a": []}
    # the p tap shorter than the butting edge: the part of it that nothing butts is charged
    partly = butted[:2] + [("tap", 1, 0, 1.3, 0.3), ("psdm", 1, -0.125, 1.425, 0.425)]
    assert judged(layout(tmp_path / "partly.gds", partly))["nsd.5a"] == [(1.0, 0.4)]


def test_findings_counted_in_the_line_and_exit_one(tmp_path, capsys):
    shapes = [("tap", 0, 0, 2, 0.5), ("nsdm", 0, -0.125, 2, 0.625),
              ("tap", 0, 3, 2, 3.5), ("nsdm", -0.125, 2.875, 2.125, 3.625),
              ("tap", 5, 0, 7, 0.5), ("nsdm", 5, -0.125, 7, 0.625)]
    path = layout(tmp_path / "a.gds", shapes, name="strips")
    assert implants.main([path]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("FAIL strips/nsd.5a: 4 of 'min. enclosure of diffusion or tap by nsdm: 0.125 um' "
                        "at (0, 0.25), (2, 0.25), (5, 0.25) and 1 more")
    assert lines[1].startswith("pass strips/psd.5a: 0 of")


@pytest.mark.parametrize("kind", ["missing", "garbled", "empty", "no_implant"])
def test_unjudged_layout_fails(kind, tmp_path, capsys):
    path = tmp_path / "a.gds"
    if kind == "garbled":
        path.write_text("this is not a layout\n")
    elif kind == "empty":
        layout(path, [])
    elif kind == "no_implant":
        layout(path, [("diff", 0, 0, 1, 0.5)])
    assert implants.main([str(path)]) == 2
    assert capsys.readouterr().out.startswith("ERROR ")


def test_no_layout_given_fails():
    assert implants.main([]) == 2


def test_planted_flush_tap_strip_caught(tmp_path):
    """The deliberate test bug of tests/faults/tap_strip_implant_flush.patch, applied to a copy of the
    drawing: the ends of the core's tap rows lose their enclosure and the check names all four."""
    shutil.copytree(os.path.join(ROOT, "layout"), tmp_path / "layout")
    patch = os.path.join(ROOT, "tests", "faults", "tap_strip_implant_flush.patch")
    subprocess.run(["git", "apply", patch], cwd=tmp_path, check=True)
    gds = tmp_path / "hawkecho_core.gds"
    subprocess.run([sys.executable, str(tmp_path / "layout" / "core.py"), str(gds)], check=True, cwd=tmp_path)
    found = judged(str(gds))
    assert found["nsd.5a"] == [(0.0, 10.7), (1118.96, 10.7), (1130.26, 39.21), (1147.26, 39.21)]
    assert found["psd.5a"] == [(0.0, -19.45), (1118.96, -19.45), (1130.26, 25.81), (1147.26, 25.81)]


def test_drawn_core_passes(tmp_path):
    gds = tmp_path / "hawkecho_core.gds"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "core.py"), str(gds)], check=True, cwd=ROOT)
    assert judged(str(gds)) == {"nsd.5a": [], "psd.5a": []}
