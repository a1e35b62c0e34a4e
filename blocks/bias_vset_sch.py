# ============================================================================
# bias_vset_sch.py    draws the bias and vset schematics and symbols
# ============================================================================
"""Writes blocks/bias.sch, blocks/vset.sch and their symbols.

Run from the project root as `python3 blocks/bias_vset_sch.py`, then export
the netlists with `make blocks/bias.spice blocks/vset.spice`. The schematics
are generated, so edit the device lists here and draw again.
"""

from pathlib import Path

BLOCKS = Path(__file__).resolve().parent
SUPPLIES = ("vdd", "vss")


# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------

class Block:
    def __init__(self, name, description, inputs, outputs):
        self.name = name
        self.description = description
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        self.groups = []

    @property
    def ports(self):
        return list(SUPPLIES) + self.inputs + self.outputs

    def group(self, title):
        self.groups.append((title, []))

    def fet(self, model, drain, gate, source, fins, note, m=1):
        self.groups[-1][1].append(("fet", model, (drain, gate, source), fins, m, note))

    def stack(self, model, drain, gate, source, fins, note, height=2, m=1):
        """Series devices with one gate, standing in for a longer channel."""
        inner = f"{drain}_{model[0]}stack"
        if any(inner in net for net in self.nets()):
            raise ValueError(f"second {model[0]} stack on {drain}")
        nodes = [drain] + [f"{inner}{index}" for index in range(1, height)] + [source]
        for upper, lower in zip(nodes, nodes[1:]):
            self.fet(model, upper, gate, lower, fins, note, m)

    def resistor(self, plus, minus, value, note):
        self.groups[-1][1].append(("res", None, (plus, minus), value, 1, note))

    def capacitor(self, plus, minus, value, note):
        self.groups[-1][1].append(("cap", None, (plus, minus), value, 1, note))

    def nets(self):
        seen = {}
        for _, devices in self.groups:
            for device in devices:
                for net in device[2]:
                    seen.setdefault(net, None)
        return list(seen)

    def local_nets(self):
        return [net for net in self.nets() if net not in self.ports]


# ----------------------------------------------------------------------------
# bias
# ----------------------------------------------------------------------------

def bias():
    """Beta multiplier, start-up, and a supply-proportional pump reference.

    iref_cp = (3/14) vdd / (14.7 kOhm rscale), so iref_cp times a resistor of
    the filter's kind holds over the resistor spread and temperature.
    """
    block = Block("bias", "beta-multiplier bias with start-up and pump reference",
                  [], ["iref_cp", "iref_dac"])

    block.group("beta multiplier")
    block.stack("nmos_lvt", "core_n", "core_n", "vss", 8, "core diode, weak inversion at 10 uA")
    block.stack("nmos_lvt", "core_p", "core_n", "core_rs", 64, "eight times the diode sets the current")
    block.resistor("core_rs", "vss", r"\{8k*rscale\}", "sets about 10 uA at typical")
    block.stack("pmos_lvt", "core_p", "core_p", "vdd", 8, "core mirror diode, stacked against DIBL")
    block.stack("pmos_lvt", "core_n", "core_p", "vdd", 8, "core mirror, stacked against DIBL")

    block.group("start-up")
    chain = ["start"] + [f"start_stack{index}" for index in range(1, 8)] + ["vdd"]
    for lower, upper in zip(chain, chain[1:]):
        block.fet("pmos_rvt", lower, "vss", upper, 1, "eight in series, pull-up near 4 uA")
    block.fet("nmos_lvt", "start", "core_n", "vss", 8, "pulls start low once the core runs")
    block.fet("nmos_lvt", "core_p", "start", "core_n", 2, "kicks current into the core diode")

    block.group("dac reference")
    block.stack("nmos_lvt", "iref_dac", "core_n", "vss", 8, "copies the core diode, 10 uA")

    block.group("pump reference")
    block.resistor("vdd", "cp_ref", r"\{220k*rscale\}", "divider sets 3/14 of the supply")
    block.resistor("cp_ref", "vss", r"\{60k*rscale\}", "divider sets 3/14 of the supply")
    block.stack("pmos_lvt", "cp_tail", "core_p", "vdd", 8, "amplifier tail, 10 uA from the core")
    block.stack("pmos_rvt", "cp_mirror", "cp_ref", "cp_tail", 8, "high threshold lifts the tail node")
    block.stack("pmos_rvt", "cp_gate", "cp_sense", "cp_tail", 8, "high threshold lifts the tail node")
    block.stack("nmos_slvt", "cp_mirror", "cp_mirror", "vss", 4, "amplifier load, three in series for gain", height=3)
    block.stack("nmos_slvt", "cp_gate", "cp_mirror", "vss", 4, "amplifier load, three in series for gain", height=3)
    block.fet("nmos_slvt", "iref_cp", "cp_gate", "cp_sense", 16, "low gate voltage saves input headroom")
    block.resistor("cp_sense", "vss", r"\{14.7k*rscale\}", "filter resistor kind, 10 uA at typical")
    block.capacitor("cp_gate", "vss", r"\{0.2p*cscale\}", "dominant pole of the current loop")
    return block


# ----------------------------------------------------------------------------
# vset
# ----------------------------------------------------------------------------

CODE_BITS = 6
STRING_BOTTOM = 80
STRING_TOP = 81


def vset():
    """Resistor string, switch tree and a gain-of-two buffer.

    The tree picks tap vdd (80 + code) / 224, and the buffer gives
    out = 2 tap - vdd / 2 = vdd (24 + code) / 112, which is 0.15 V plus
    code times 6.25 mV at 0.7 V.
    """
    bits = [f"code{bit}" for bit in reversed(range(CODE_BITS))]
    block = Block("vset", "6-bit preset DAC with filter buffer",
                  bits + ["iref_dac"], ["out"])

    block.group("code inverters")
    for bit in range(CODE_BITS):
        block.fet("pmos_lvt", f"code{bit}_b", f"code{bit}", "vdd", 2, "drives the tree gates, light load")
        block.fet("nmos_lvt", f"code{bit}_b", f"code{bit}", "vss", 2, "drives the tree gates, light load")

    block.group("resistor string")
    taps = 2 ** CODE_BITS
    block.resistor("tap0", "vss", rf"\{{{STRING_BOTTOM}k*rscale\}}", "80 units below the lowest tap")
    for index in range(taps - 1):
        block.resistor(f"tap{index + 1}", f"tap{index}", r"\{1k*rscale\}", "one unit, 3.125 mV at the tap")
    block.resistor("vdd", f"tap{taps - 1}", rf"\{{{STRING_TOP}k*rscale\}}", "81 units above the highest tap")

    block.group("switch tree")
    below = [f"tap{index}" for index in range(taps)]
    for bit in range(CODE_BITS):
        above = ["dac_in"] if bit == CODE_BITS - 1 else [f"tree{bit + 1}_{index}" for index in range(len(below) // 2)]
        for index, node in enumerate(above):
            block.fet("nmos_slvt", node, f"code{bit}_b", below[2 * index], 1, "tree switch, carries no current")
            block.fet("nmos_slvt", node, f"code{bit}", below[2 * index + 1], 1, "tree switch, carries no current")
        below = above

    block.group("bias")
    block.stack("pmos_lvt", "iref_dac", "iref_dac", "vdd", 8, "receiving diode, vdd - 0.3 V at 10 uA")
    block.stack("pmos_lvt", "bias_n", "iref_dac", "vdd", 8, "copies iref_dac into the n diode")
    block.stack("nmos_lvt", "bias_n", "bias_n", "vss", 8, "n diode for the tail and the sink")

    block.group("input stage")
    block.stack("nmos_lvt", "tail", "bias_n", "vss", 8, "20 uA tail", m=2)
    block.stack("nmos_slvt", "first", "dac_in", "tail", 32, "low threshold, tail headroom at 0.24 V")
    block.stack("nmos_slvt", "first_mirror", "feedback", "tail", 32, "low threshold, tail headroom at 0.24 V")
    block.stack("pmos_lvt", "first", "first_mirror", "vdd", 16, "load at the density of the output device")
    block.stack("pmos_lvt", "first_mirror", "first_mirror", "vdd", 16, "load at the density of the output device")

    block.group("output stage")
    block.stack("pmos_lvt", "out", "first", "vdd", 8, "load density, 0.15 V headroom at code 63", m=48)
    block.stack("nmos_lvt", "out", "bias_n", "vss", 8, "240 uA sink charges the filter down", m=24)
    block.capacitor("out", "first", r"\{8p*cscale\}", "Miller, about 2 MHz crossover")

    block.group("gain of two")
    block.resistor("out", "feedback", r"\{100k*rscale\}", "feedback = (out + vdd / 2) / 2")
    block.resistor("vdd", "feedback", r"\{200k*rscale\}", "feedback = (out + vdd / 2) / 2")
    block.resistor("feedback", "vss", r"\{200k*rscale\}", "feedback = (out + vdd / 2) / 2")
    return block


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

PINS = {
    "nmos": (("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)),
    "pmos": (("d", 20, 30), ("g", -20, 0), ("s", 20, -30), ("b", 20, 0)),
    "res":  (("P", 0, -30), ("M", 0, 30)),
    "cap":  (("p", 0, -30), ("m", 0, 30)),
}
COLUMN = 260
ROW = 120
ROWS = 12


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def add(self, symbol, x, y, attributes, flip=0):
        self.lines.append(f"C {{{symbol}}} {x:g} {y:g} 0 {flip} {{{attributes}}}")

    def label(self, x, y, net, right=False):
        self.labels += 1
        self.add("devices/lab_pin.sym", x, y, f"name=l{self.labels} lab={net}", flip=int(right))

    def text(self, x, y, words, size=0.3):
        self.lines.append(f"T {{{words}}} {x:g} {y:g} 0 0 {size} {size} {{}}")


def draw(block):
    sheet = Sheet()
    sheet.text(0, -300, f"{block.name}.sch    {block.description}", 0.6)
    sheet.text(0, -250, "Drawn by bias_vset_sch.py from its device lists")

    for index, net in enumerate(block.ports):
        kind = "iopin" if net in SUPPLIES else "ipin" if net in block.inputs else "opin"
        sheet.add(f"devices/{kind}.sym", -300, index * 30, f"name=p{index + 1} lab={net}")

    counts = {"fet": 0, "res": 0, "cap": 0}
    column = 0
    for title, devices in block.groups:
        sheet.text(column * COLUMN - 40, -120, title)
        for index, (kind, model, nets, value, m, note) in enumerate(devices):
            x = (column + index // ROWS) * COLUMN
            y = (index % ROWS) * ROW
            counts[kind] += 1
            if kind == "fet":
                polarity = model[:4]
                symbol = "symbols/nfet.sym" if polarity == "nmos" else "symbols/pfet.sym"
                sheet.add(symbol, x, y, f'name=M{counts[kind]} model={model} nfin={value} m={m} note="{note}"')
                body = "vss" if polarity == "nmos" else "vdd"
                pins = PINS[polarity]
                nets = nets + (body,)
            else:
                prefix = "R" if kind == "res" else "C"
                symbol = f"symbols/{kind}.sym"
                sheet.add(symbol, x, y, f'name={prefix}{counts[kind]} value="{value}" note="{note}"')
                pins = PINS[kind]
            for (name, dx, dy), net in zip(pins, nets):
                sheet.label(x + dx, y + dy, net, right=dx > 0 or (dx == 0 and kind != "fet"))
        column += (len(devices) - 1) // ROWS + 1

    sheet.text(column * COLUMN - 40, -120, "wire loads")
    for index, net in enumerate(block.local_nets()):
        x = (column + index // ROWS) * COLUMN
        y = (index % ROWS) * ROW
        counts["cap"] += 1
        sheet.add("symbols/cap.sym", x, y, f'name=C{counts["cap"]} value="\\{{cwire\\}}" note="wire load"')
        sheet.label(x, y - 30, net, right=True)
        sheet.label(x, y + 30, "vss", right=True)

    (BLOCKS / f"{block.name}.sch").write_text("\n".join(sheet.lines) + "\n")


def symbol(block):
    left = list(SUPPLIES) + block.inputs
    height = 20 * max(len(left), len(block.outputs))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"B 4 -100 -20 100 {height} {{}}",
             "T {@symname} -40 -50 0 0 0.3 0.3 {}", "T {@name} -40 -70 0 0 0.2 0.2 {}"]
    for net in block.ports:
        right = net in block.outputs
        row = (block.outputs if right else left).index(net) * 20
        direction = "out" if right else "inout" if net in SUPPLIES else "in"
        x = 120 if right else -120
        edge = 100 if right else -100
        lines.append(f"B 5 {x - 2.5:g} {row - 2.5:g} {x + 2.5:g} {row + 2.5:g} {{name={net} dir={direction}}}")
        lines.append(f"L 4 {x:g} {row} {edge:g} {row} {{}}")
        lines.append(f"T {{{net}}} {edge - 5 if right else edge + 5:g} {row - 5} 0 {int(right)} 0.15 0.15 {{}}")
    (BLOCKS / f"{block.name}.sym").write_text("\n".join(lines) + "\n")


def main():
    for block in (bias(), vset()):
        draw(block)
        symbol(block)


if __name__ == "__main__":
    main()
