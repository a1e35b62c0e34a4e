# ============================================================================
# demtic_sch.py    draws the top schematic and symbol
# ============================================================================
"""Writes blocks/demtic.sch and blocks/demtic.sym from the block symbols.

Run from the project root as `python3 blocks/demtic_sch.py`, then export the
netlist with `make blocks/demtic.spice`. A block whose symbol is missing is
left out and named on stderr.
"""

import re
import sys
from pathlib import Path

BLOCKS = Path(__file__).resolve().parent

# ----------------------------------------------------------------------------
# Ports and logic inputs
# ----------------------------------------------------------------------------

SUPPLIES = ["vdd", "vss"]
CLOCK_IN = ["ref"]
LOGIC = ([f"band{bit}" for bit in range(4, -1, -1)] + [f"icp{bit}" for bit in range(4, -1, -1)]
         + [f"code{bit}" for bit in range(5, -1, -1)] + ["k2", "k1", "k0"]
         + ["div_rst", "pfd_rst", "cp_en", "preset"])
OUTPUTS = ["clk", "pclk", "fb", "near"]

# Inverter pair per logic input: name_b after the first, name_d after the second.
DRIVE = {"preset": (3, 2, "drives the filter's preset switch gates")}
PLAIN = (2, 1, "static level from the logic, least drive serves")
COUNTER = (2, 1, "settles in picoseconds, well inside the half period allowed")


def driven(name):
    return f"{name}_d"


# ----------------------------------------------------------------------------
# Block pins to top nets
# ----------------------------------------------------------------------------

SUPPLY_PINS = {"vdd": "vdd", "vss": "vss"}

WIRING = {
    "bias":   {"iref_cp": "iref_cp", "iref_dac": "iref_dac"},
    "vset":   {**{f"code{bit}": driven(f"code{bit}") for bit in range(6)},
               "iref_dac": "iref_dac", "out": "vset_out"},
    "cp":     {"en": driven("cp_en"), "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
               **{f"icp{bit}": driven(f"icp{bit}") for bit in range(5)},
               "iref": "iref_cp", "out": "cp_out"},
    "lpf":    {"in": "cp_out", "out": "vctrl", "preset": driven("preset"),
               "presetb": "preset_b", "vset": "vset_out"},
    "vco":    {"vctrl": "vctrl", **{f"band{bit}": driven(f"band{bit}") for bit in range(5)},
               "out": "ring"},
    "buf":    {"in": "ring", "out": "clk"},
    "div2":   {"ck": "ring", "q": "div2_q", "qb": "div2_qb"},
    "presc":  {"ck": "div2_q", "m1": "m1", "m0": "m0", "out": "presc_out"},
    "pcount": {"ck": "presc_out", "ckr": "div2_q", "rst": driven("div_rst"),
               **{f"k{bit}": driven(f"k{bit}") for bit in range(3)},
               "m1": "m1", "m0": "m0", "pclk": "pclk", "fb": "fb"},
    "pfd":    {"rst": driven("pfd_rst"), "ref": "ref", "fb": "fb", "up": "up", "upb": "upb",
               "dn": "dn", "dnb": "dnb", "near": "near"},
}


# ----------------------------------------------------------------------------
# Symbol and netlist reading
# ----------------------------------------------------------------------------

def symbol_pins(path):
    """(name, x, y) of each pin of a symbol, in pin order."""
    pins = []
    for line in path.read_text().splitlines():
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if found and (name := re.search(r"\bname=(\S+)", found[5])):
            x1, y1, x2, y2 = map(float, found.groups()[:4])
            pins.append((name[1], (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def subckt_ports(name):
    path = BLOCKS / f"{name}.spice"
    if not path.exists():
        return None
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", path.read_text())
    return found[1].split() if found else None


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Sheet:
    def __init__(self):
        self.lines = []
        self.count = 0

    def add(self, symbol, x, y, attributes, flip=0):
        self.lines.append(f"C {{{symbol}}} {x:g} {y:g} 0 {flip} {{{attributes}}}")

    def label(self, x, y, net, right=False):
        self.count += 1
        self.add("devices/lab_pin.sym", x, y, f"name=l{self.count} lab={net}", flip=int(right))

    def inverter(self, x, y, source, output, fins, multiplier, note):
        base = output.replace("_", "")
        common = f'nfin={fins} m={multiplier} note="{note}"'
        self.add("symbols/pfet.sym", x, y, f"name=M{base}p model=pmos_lvt {common}")
        self.label(x - 20, y, source)
        self.label(x + 20, y - 30, "vdd", True)
        self.label(x + 20, y, "vdd", True)
        self.label(x + 20, y + 30, output, True)
        self.add("symbols/nfet.sym", x, y + 80, f"name=M{base}n model=nmos_lvt {common}")
        self.label(x - 20, y + 80, source)
        self.label(x + 20, y + 50, output, True)
        self.label(x + 20, y + 80, "vss", True)
        self.label(x + 20, y + 110, "vss", True)

    def load(self, x, y, net):
        self.add("symbols/cap.sym", x, y, f'name=C{net.replace("_", "")} value="\\{{cwire\\}}" note="wire load"')
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")


def draw():
    sheet = Sheet()
    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
              "T {demtic.sch    Demtic analog top with its logic input drivers} 0 -200 0 0 0.6 0.6 {}",
              "T {Drawn by demtic_sch.py from the block symbols} 0 -150 0 0 0.3 0.3 {}"]

    # ports, in subcircuit order
    for index, name in enumerate(SUPPLIES + CLOCK_IN + LOGIC + OUTPUTS):
        kind = "iopin" if name in SUPPLIES else "opin" if name in OUTPUTS else "ipin"
        sheet.add(f"devices/{kind}.sym", -400, index * 30, f"name=p{index + 1} lab={name}")

    # logic input drivers
    local = []
    for row, name in enumerate(LOGIC):
        fins, multiplier, note = DRIVE.get(name, COUNTER if name.startswith("k") else PLAIN)
        y = row * 200
        sheet.inverter(0, y, name, f"{name}_b", fins, multiplier, note)
        sheet.inverter(200, y, f"{name}_b", driven(name), fins, multiplier, note)
        local += [f"{name}_b", driven(name)]

    # blocks
    missing, x = [], 800
    for block, wiring in WIRING.items():
        path = BLOCKS / f"{block}.sym"
        if not path.exists():
            missing.append(block)
            continue
        pins = symbol_pins(path)
        names = [pin for pin, _, _ in pins]
        ports = subckt_ports(block)
        if ports is not None and [port.lower() for port in ports] != [pin.lower() for pin in names]:
            raise SystemExit(f"{block}.sym pins {names} differ from its subcircuit {ports}")
        nets = {pin: wiring.get(pin, SUPPLY_PINS.get(pin)) for pin in names}
        if None in nets.values() or not set(wiring) <= set(names):
            raise SystemExit(f"{block}.sym pins {names} differ from the wiring {sorted(wiring)}")
        left = min(px for _, px, _ in pins)
        top = min(py for _, _, py in pins)
        origin_x, origin_y = x - left, 200 - top
        sheet.add(f"{block}.sym", origin_x, origin_y, f"name=x{block}")
        for pin, px, py in pins:
            sheet.label(origin_x + px, origin_y + py, nets[pin], right=px > 0)
        x += 700
        local += [net for net in wiring.values() if net not in local]

    # one wire load on every local net
    ports = set(SUPPLIES + CLOCK_IN + LOGIC + OUTPUTS)
    for index, net in enumerate(dict.fromkeys(net for net in local if net not in ports)):
        sheet.load(800 + (index % 16) * 120, 3200 + (index // 16) * 160, net)

    (BLOCKS / "demtic.sch").write_text("\n".join(header + sheet.lines) + "\n")
    return missing


# ----------------------------------------------------------------------------
# Symbol
# ----------------------------------------------------------------------------

def symbol():
    inputs = SUPPLIES + CLOCK_IN + LOGIC
    height = 20 * max(len(inputs), len(OUTPUTS)) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"B 4 -120 -20 120 {height} {{}}",
             "T {@symname} -40 -50 0 0 0.3 0.3 {}", "T {@name} -40 -70 0 0 0.2 0.2 {}"]
    for index, name in enumerate(inputs):
        y = 20 * index
        direction = "inout" if name in SUPPLIES else "in"
        lines += [f"B 5 -142.5 {y - 2.5} -137.5 {y + 2.5} {{name={name} dir={direction}}}",
                  f"L 4 -140 {y} -120 {y} {{}}", f"T {{{name}}} -115 {y - 5} 0 0 0.15 0.15 {{}}"]
    for index, name in enumerate(OUTPUTS):
        y = 20 * index
        lines += [f"B 5 137.5 {y - 2.5} 142.5 {y + 2.5} {{name={name} dir=out}}",
                  f"L 4 120 {y} 140 {y} {{}}", f"T {{{name}}} 115 {y - 5} 0 1 0.15 0.15 {{}}"]
    (BLOCKS / "demtic.sym").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    absent = draw()
    symbol()
    if absent:
        print(f"left out, no symbol yet: {' '.join(absent)}", file=sys.stderr)
