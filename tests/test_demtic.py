# ============================================================================
# test_demtic.py    top schematic and its exported netlist
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "blocks"
SHEET  = BLOCKS / "demtic.sch"
EXPORT = BLOCKS / "demtic.spice"
TITLE  = "* demtic.spice: generated from demtic.sch by 'make netlists'; do not edit"

PORTS = ("vdd vss ref band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 "
         "code7 code6 code5 code4 code3 code2 code1 code0 k2 k1 k0 div_rst pfd_rst cp_en frac preset presetb "
         "clk div2_q fb near").split()

# ----------------------------------------------------------------------------
# Blocks, their ports and the nets on them
# ----------------------------------------------------------------------------

LEAVES = {
    "bias":   "vdd vss iref_cp iref_dac",
    "vset":   "vdd vss code7 code6 code5 code4 code3 code2 code1 code0 iref_dac out",
    "cp":     "vdd vss en frac up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref out",
    "lpf":    "vdd vss in out preset presetb vset",
    "vco":    "vdd vss vctrl band4 band3 band2 band1 band0 out",
    "buf":    "vdd vss in out",
    "div2":   "vdd vss ck q qb",
    "presc":  "vdd vss ck m1 m0 out",
    "pcount": "vdd vss ck ckr rst k2 k1 k0 m1 m0 pclk fb",
    "pfd":    "vdd vss rst frac ref fb up upb dn dnb near",
}
LEAVES = {name: ports.split() for name, ports in LEAVES.items()}

# every pin not listed here is on the net of its own name
RENAMED = {
    "vset":   {"out": "vset_out"},
    "cp":     {"en": "cp_en", "iref": "iref_cp", "out": "cp_out"},
    "lpf":    {"in": "cp_out", "out": "vctrl", "vset": "vset_out"},
    "vco":    {"out": "ring"},
    "buf":    {"in": "ring", "out": "clk"},
    "div2":   {"ck": "ring", "q": "div2_q", "qb": "div2_qb"},
    "presc":  {"ck": "div2_q", "out": "presc_out"},
    "pcount": {"ck": "presc_out", "ckr": "div2_q", "rst": "div_rst"},
    "pfd":    {"rst": "pfd_rst"},
}

LOCAL = ("iref_cp iref_dac vset_out up upb dn dnb cp_out vctrl ring "
         "div2_qb presc_out m1 m0 pclk").split()

# every net that a block drives takes its wire load on the sheet
LOADED = LOCAL + ["clk", "div2_q", "fb", "near"]

# symbols the sheet may place: blocks, ports, net labels and wire loads
PLACEABLE = {f"{name}.sym" for name in LEAVES} | {
    "devices/ipin.sym", "devices/opin.sym", "devices/iopin.sym",
    "devices/lab_pin.sym", "devices/lab_wire.sym", "symbols/cap.sym"}


def nets(name):
    return [RENAMED.get(name, {}).get(pin, pin) for pin in LEAVES[name]]


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_export():
    """Ports, block instances and capacitors of the demtic subcircuit."""
    if not EXPORT.is_file():
        pytest.fail(f"missing {EXPORT}; run make netlists")
    text = re.sub(r"\n\+", " ", EXPORT.read_text())
    found = re.search(r"(?ms)^\.subckt\s+demtic\s+(.*?)$(.*?)^\.ends\b", text)
    if not found:
        pytest.fail(f"{EXPORT} holds no complete demtic subcircuit")
    ports = found[1].split()
    instances, capacitors = {}, []
    for line in found[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xX" and len(words) >= 3:
            if words[0] in instances:
                pytest.fail(f"{EXPORT}: {words[0]} is placed twice")
            instances[words[0]] = (words[-1], words[1:-1])
        elif words[0][0] in "cC" and len(words) == 4:
            capacitors.append(words)
        else:
            pytest.fail(f"{EXPORT}: unparsed line in the top: {line.strip()}")
    return text, ports, instances, capacitors


def symbol_pins(path):
    """Pin names and centres of a symbol, in pin-list order."""
    pins = []
    for line in path.read_text().splitlines():
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*?\bname=([^\s}]+)", line)
        if found:
            x1, y1, x2, y2 = map(float, found.groups()[:4])
            pins.append((found[5], ((x1 + x2) / 2, (y1 + y2) / 2)))
    return pins


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*?)\s*$", text)
    return found[1].split() if found else None


def sheet():
    """Instances as (symbol, x, y, rotation, flip, attributes) and wire segments."""
    instances, wires = [], []
    for line in SHEET.read_text().splitlines():
        found = re.match(r"C \{(\S+)\} (\S+) (\S+) (\d) (\d) \{(.*)\}\s*$", line)
        if found:
            symbol, x, y, rotation, flip, attributes = found.groups()
            instances.append((symbol, float(x), float(y), int(rotation), int(flip), attributes))
        found = re.match(r"N (\S+) (\S+) (\S+) (\S+) \{", line)
        if found:
            x1, y1, x2, y2 = map(float, found.groups())
            wires.append(((x1, y1), (x2, y2)))
    return instances, wires


def placed(x, y, rotation, flip, point):
    """A symbol point on the sheet, flip first, then the clockwise turns."""
    px, py = point
    if flip:
        px = -px
    for _ in range(rotation):
        px, py = -py, px
    return (x + px, y + py)


# ----------------------------------------------------------------------------
# Export
# ----------------------------------------------------------------------------

def test_export_title_and_no_absolute_path():
    text = EXPORT.read_text() if EXPORT.is_file() else ""
    assert text.splitlines()[:1] == [TITLE]
    assert not re.search(r"(?m)(^|\s)/\w", text), "absolute path in the export"


def test_top_ports_in_order():
    _, ports, _, _ = read_export()
    assert ports == PORTS
    assert [name for name, _ in symbol_pins(BLOCKS / "demtic.sym")] == PORTS


@pytest.mark.parametrize("name", LEAVES)
def test_block_wiring(name):
    _, _, instances, _ = read_export()
    placed_as = [key for key, (subckt, _) in instances.items() if subckt == name]
    assert placed_as == [f"x{name}"], f"{name} placed as {placed_as}"
    got = instances[f"x{name}"][1]
    want = nets(name)
    assert len(got) == len(want), f"x{name} has {len(got)} pins, {name} has {len(want)}"
    wrong = [f"{pin}={net} (wants {expected})"
             for pin, net, expected in zip(LEAVES[name], got, want) if net != expected]
    assert not wrong, f"x{name}: " + ", ".join(wrong)


def test_only_blocks_and_wire_loads():
    _, _, instances, capacitors = read_export()
    assert sorted(subckt for subckt, _ in instances.values()) == sorted(LEAVES)
    assert len(capacitors) == len(LOADED)


def test_one_wire_load_on_every_driven_net():
    _, ports, instances, capacitors = read_export()
    used = {net for _, pins in instances.values() for net in pins}
    assert sorted(used - set(ports)) == sorted(LOCAL)
    for words in capacitors:
        assert words[2:] == ["vss", "{cwire}"], " ".join(words)
    loaded = sorted(words[1] for words in capacitors)
    assert loaded == sorted(LOADED)


@pytest.mark.parametrize("name", LEAVES)
def test_leaf_included_from_the_export(name):
    text, _, _, _ = read_export()
    assert re.search(rf"(?m)^\.include {name}\.spice$", text), f"no .include {name}.spice"
    assert (EXPORT.parent / f"{name}.spice").is_file()


def test_export_is_current(tmp_path):
    """The committed export matches a fresh one from the sheet."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    done = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "blocks/xschemrc",
         "-o", str(tmp_path), "-N", "demtic.spice", "blocks/demtic.sch"],
        cwd=ROOT, env={**os.environ, "HOME": str(home)}, capture_output=True, text=True,
        timeout=120)
    fresh = tmp_path / "demtic.spice"
    assert done.returncode == 0 and fresh.is_file(), done.stderr
    kept = [line for line in fresh.read_text().splitlines()
            if not re.match(r"\*\* s(ch|ym)_path:", line)]
    assert EXPORT.read_text().splitlines() == [TITLE] + kept, "run make netlists"


# ----------------------------------------------------------------------------
# Symbols and leaf subcircuits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", LEAVES)
def test_symbol_pins_and_definition(name):
    path = BLOCKS / f"{name}.sym"
    assert [pin for pin, _ in symbol_pins(path)] == LEAVES[name]
    assert f'spice_sym_def=".include {name}.spice"' in path.read_text()


@pytest.mark.parametrize("name", LEAVES)
def test_leaf_subckt_ports(name):
    """xschem orders an instance's pins by the included .subckt line."""
    path = BLOCKS / f"{name}.spice"
    assert path.is_file(), f"missing {path}"
    assert subckt_ports(path, name) == LEAVES[name]


# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------

def test_sheet_places_no_transistor():
    instances, _ = sheet()
    symbols = {symbol for symbol, *_ in instances}
    assert symbols <= PLACEABLE, f"unexpected symbols {sorted(symbols - PLACEABLE)}"
    count = len(re.findall(r"(?m)^C ", SHEET.read_text()))
    assert count == len(instances), "unparsed instance line in the sheet"


def test_every_block_pin_on_a_wire():
    instances, wires = sheet()
    assert wires, "the sheet has no wires"
    ends = {point for wire in wires for point in wire}
    loose = []
    for symbol, x, y, rotation, flip, attributes in instances:
        if symbol not in {f"{name}.sym" for name in LEAVES}:
            continue
        for pin, point in symbol_pins(BLOCKS / symbol):
            if placed(x, y, rotation, flip, point) not in ends:
                loose.append(f"{attributes} {pin}")
    assert not loose, "pins off any wire end: " + ", ".join(loose)
