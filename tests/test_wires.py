import glob
import importlib.util
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIRES = os.path.join(ROOT, "benches", "wires.spice")

sys.path.insert(0, ROOT)

from tools.wires import joined_lines  # noqa: E402


def top_nets():
    with open(os.path.join(ROOT, "cells", "hawkecho.spice")) as handle:
        lines = joined_lines(handle.read())
    ports = next(line.split()[2:] for line in lines if line.startswith(".subckt hawkecho "))
    inner = set()
    for line in lines:
        if line[:1] in ("x", "X"):
            inner.update(line.split()[1:-1])
    return ports, inner - set(ports)


def wire_nodes():
    with open(WIRES) as handle:
        return [line.split()[1] for line in handle if line[:1] in ("c", "C")]


def instance_map(deck_text):
    """Port of hawkecho to the bench's node, from the deck's xdut line."""
    ports, _ = top_nets()
    for line in joined_lines(deck_text):
        fields = line.split()
        if fields and fields[0] == "xdut" and fields[-1] == "hawkecho":
            nodes = fields[1:-1]
            assert len(nodes) == len(ports), "xdut does not match the top's ports"
            return dict(zip(ports, nodes))
    raise AssertionError("no xdut instance of hawkecho")


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_decks(monkeypatch):
    """Every deck that reads the wire loads, with its fixture's text where it includes one."""
    monkeypatch.chdir(ROOT)
    decks = {}
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as handle:
        fixture = handle.read()
    for path in glob.glob(os.path.join(ROOT, "benches", "*.sp")):
        with open(path) as handle:
            text = handle.read()
        if re.search(r"^\.include .*benches/wires\.spice$", text, re.M):
            decks[os.path.basename(path)] = text + (fixture if "benches/fixture.spice" in text else "")
    chain = load("chain")
    decks["chain.py"] = chain.deck("header", "netlist", "cells", [])
    model = load("model")
    decks["model.py"] = model.transistor_deck("header", "netlist", "cells", 1.8, "title", [])
    return decks


def test_every_wire_load_lands_on_a_net_of_the_top():
    ports, inner = top_nets()
    nodes = wire_nodes()
    assert nodes, "no wire loads"
    for node in nodes:
        if node.startswith("xdut."):
            assert node[5:] in inner, f"{node} is no inner net of hawkecho"
        else:
            assert node in ports, f"{node} is no port of hawkecho"


def floating_ports(deck_text, loaded):
    """Loaded ports that the deck's xdut joins to a node of another name."""
    mapping = instance_map(deck_text)
    return [port for port in loaded if mapping[port] != port]


def test_benches_name_the_loaded_ports_as_the_wire_loads_do(monkeypatch):
    loaded = [node for node in wire_nodes() if not node.startswith("xdut.")]
    decks = bench_decks(monkeypatch)
    assert {"ac.sp", "noise.sp", "hd2.sp", "startup.sp", "chain.py", "model.py"} <= set(decks)
    for name, text in decks.items():
        assert not floating_ports(text, loaded), f"{name} would leave a wire load floating"


def test_a_renamed_port_is_caught():
    ports, _ = top_nets()
    nodes = ["outx" if port == "outp" else port for port in ports]
    deck = "title\nxdut " + " ".join(nodes) + " hawkecho\n"
    assert floating_ports(deck, ["outp", "outn", "dec"]) == ["outp"]
    with pytest.raises(AssertionError):
        instance_map("title\nxdut vdd 0 in hawkecho\n")


def test_loop_deck_loads_match_the_wire_loads():
    with open(WIRES) as handle:
        values = {line.split()[1].replace("xdut.", ""): line.split()[3] for line in handle if line[:1] in ("c", "C")}
    with open(os.path.join(ROOT, "benches", "loop.sp")) as handle:
        loads = re.findall(r"^cw\w+ (\w+) 0 (\S+)$", handle.read(), re.M)
    assert loads
    for node, value in loads:
        assert values[node] == value, f"loop.sp loads {node} with {value}, the top's wires with {values[node]}"


def wires_tool():
    spec = importlib.util.spec_from_file_location("wires", os.path.join(ROOT, "tools", "wires.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_capacitances_count_coupling_on_both_nets_and_skip_self():
    wires = wires_tool()
    totals = wires.capacitances(os.path.join(ROOT, "tests", "cases", "wires_block.spice"))
    assert totals["inp"] == pytest.approx(3e-15)
    assert totals["inn"] == pytest.approx(1e-15)
    assert totals["outp"] == pytest.approx(5e-15)
    assert totals["vss"] == pytest.approx(7e-15)


@pytest.mark.parametrize("name", ["wires_garbled.spice", "no_such_file.spice"])
def test_capacitances_refuse_a_bad_netlist(name):
    wires = wires_tool()
    with pytest.raises(wires.WiresError):
        wires.capacitances(os.path.join(ROOT, "tests", "cases", name))


def synthetic_extractions(wires, folder, wire_farads, leaf_farads):
    """A macro netlist and one extraction a block, each net loaded with the given capacitances."""
    ports, inner, blocks = wires.top_instances()
    leaf_on_net = {}
    for block, nets in blocks.items():
        block_port_names = [f"p{index}" for index in range(len(nets))]
        lines = [f".subckt {block} " + " ".join(block_port_names)]
        for index, (port, net) in enumerate(zip(block_port_names, nets)):
            lines.append(f"Cw{index} {port} vss {leaf_farads:g}")
            leaf_on_net[net] = leaf_on_net.get(net, 0.0) + leaf_farads
        (folder / f"{block}.spice").write_text("\n".join(lines + [".ends"]) + "\n")
    lines = [".subckt hawkecho " + " ".join(ports)]
    for index, net in enumerate(inner + list(wires.BENCH_PORTS)):
        lines.append(f"Cw{index} {net} vss {wire_farads + leaf_on_net.get(net, 0.0):g}")
    macro = folder / "hawkecho.spice"
    macro.write_text("\n".join(lines + [".ends"]) + "\n")
    return macro


def test_wire_loads_are_the_macro_less_the_blocks(tmp_path):
    wires = wires_tool()
    macro = synthetic_extractions(wires, tmp_path, 7e-15, 3e-15)
    loads = wires.wire_loads(str(macro), str(tmp_path))
    assert set(loads) >= {"vtia", "vref", "nbias", "in", "outp"}
    for net, value in loads.items():
        assert value == pytest.approx(7e-15), net
    out = tmp_path / "wires.spice"
    wires.write(loads, str(out))
    text = out.read_text()
    assert "cwvtia xdut.vtia 0 7.0f" in text
    assert "cwoutp outp 0 7.0f" in text


def test_wire_loads_refuse_blocks_larger_than_the_macro(tmp_path):
    wires = wires_tool()
    macro = synthetic_extractions(wires, tmp_path, -1e-15, 3e-15)
    with pytest.raises(wires.WiresError):
        wires.wire_loads(str(macro), str(tmp_path))


def test_wire_loads_refuse_a_missing_block(tmp_path):
    wires = wires_tool()
    macro = synthetic_extractions(wires, tmp_path, 7e-15, 3e-15)
    (tmp_path / "hawkecho_bias.spice").unlink()
    with pytest.raises(wires.WiresError):
        wires.wire_loads(str(macro), str(tmp_path))
