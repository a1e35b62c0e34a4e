# ============================================================================
# test_demtic.py    top netlist against the block netlists and symbols
# ============================================================================

import re
from pathlib import Path

import pytest

BLOCKS = Path(__file__).resolve().parents[1] / "blocks"
NAMES = ("bias", "vset", "cp", "lpf", "vco", "buf", "div2", "presc", "pcount", "pfd")


def subckt(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*?)\s*$", text)
    if not found:
        raise AssertionError(f"{path} holds no subcircuit {name}")
    return found[1].split(), text


def top_body():
    ports, text = subckt(BLOCKS / "demtic.spice", "demtic")
    body = re.search(r"(?ims)^\.subckt\s+demtic\s.*?^\.ends", text)[0]
    return ports, body


def symbol_pins(name):
    return re.findall(r"(?m)^B 5 .*\{name=(\S+)", (BLOCKS / f"{name}.sym").read_text())


def test_top_ports_follow_its_symbol():
    ports, _ = top_body()
    assert ports == symbol_pins("demtic")
    assert ports[:3] == ["vdd", "vss", "ref"] and ports[-4:] == ["clk", "pclk", "fb", "near"]


@pytest.mark.parametrize("name", NAMES)
def test_each_block_once_with_its_own_ports(name):
    _, body = top_body()
    ports, _ = subckt(BLOCKS / f"{name}.spice", name)
    assert ports == symbol_pins(name)
    lines = [line.split() for line in body.splitlines() if re.match(rf"(?i)x\S*\s.*\s{name}\s*$", line)]
    assert len(lines) == 1, f"{name} is placed {len(lines)} times"
    assert len(lines[0]) - 2 == len(ports)


def test_every_local_net_has_one_wire_load():
    ports, body = top_body()
    nets = set()
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "xXN":
            count = len(words) - 2 if words[0][0] in "xX" else 4
            nets.update(words[1:1 + count])
    local = nets - set(ports)
    loads = [line.split()[1] for line in body.splitlines()
             if re.match(r"C\S*\s+\S+\s+vss\s+\{cwire\}", line)]
    assert sorted(loads) == sorted(local)


def test_logic_inputs_pass_two_inverters():
    _, body = top_body()
    for name in ("band4", "icp0", "code5", "k2", "div_rst", "pfd_rst", "cp_en", "preset"):
        first = [line for line in body.splitlines() if re.match(rf"N\S+\s+{name}_b\s+{name}\s", line)]
        second = [line for line in body.splitlines() if re.match(rf"N\S+\s+{name}_d\s+{name}_b\s", line)]
        assert len(first) == 2 and len(second) == 2, name
