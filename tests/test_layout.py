import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def core_ports():
    with open(os.path.join(ROOT, "cells", "core.spice")) as handle:
        match = re.search(r"^\.subckt\s+hawkecho_core\s+(.*)$", handle.read(), re.M)
    return match.group(1).split()


def test_core_pins_labelled_in_the_top_cell(tmp_path):
    gds = tmp_path / "hawkecho_core.gds"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "core.py"), str(gds)], check=True, cwd=ROOT)
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["hawkecho_core"]
    labels = {label.text for label in tops[0].labels}
    missing = [port for port in core_ports() if port not in labels]
    assert not missing, f"pins without a label in hawkecho_core: {missing}"
