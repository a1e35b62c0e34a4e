# ============================================================================
# ring_sch.py    draws the vco and buf schematics and symbols
# ============================================================================
"""Writes blocks/vco.sch, blocks/buf.sch and their symbols.

Run from the project root as `python3 blocks/ring_sch.py`, then export the
netlists with `make blocks/vco.spice blocks/buf.spice`. The schematics are
generated, so edit the sizes and device lists here and draw again.
"""

from pathlib import Path

BLOCKS = Path(__file__).resolve().parent
SUPPLIES = ("vdd", "vss")

# ----------------------------------------------------------------------------
# Ring sizes
# ----------------------------------------------------------------------------

STAGES         = 3
RING_MULT      = 64        # parallel copies of every ring device, sets the power
PULL_UP_FINS   = 4         # three in series
PULL_DOWN_FINS = 4         # two in series, over the footer
FOOTER_FINS    = 2         # gate at vdd
CONTROL_FINS   = 2         # gate at vctrl
FIXED_LOAD     = "10f"     # sets the top band

# ----------------------------------------------------------------------------
# Band bank, per ring node
# ----------------------------------------------------------------------------
# The bank is segmented so that the frequency steps stay within 5 %. Four fine
# capacitors are switched by band3..band0 in every band. Four low capacitors
# follow the same bits, but only while band4 is low, because they return
# through the half switch, which also carries the half capacitor.

FINE_UNIT      = 5.5       # fF, weights 1 2 4 8
FINE_SWITCH    = 4         # copies of a 4-fin switch per unit
LOW_UNIT       = 5         # fF, weights 1 2 4 8
LOW_SWITCH     = 3         # copies of a 4-fin switch per unit
HALF_CAP       = 90        # fF
HALF_SWITCH    = 64        # copies of a 4-fin switch
SWITCH_FINS    = 4
HOLD_TIME      = 10e-9     # s, hold resistor times its capacitor

# An open switch's capacitor node is held high through a resistor of 10 ns
# over its capacitor, so the open capacitor adds well under 1 % of its value.
# Fine and half resistors return to their own band bit, which is low while
# the switch is closed, so they carry no current then. A low resistor
# returns to vdd, because its node must also stay high while band4 is high
# and its own bit is low. Each band bit sees at least 30 kOhm, so the logic
# inverter holds it high against the closed switches of the other state.


def hold(capacitance):
    """Hold resistor for a capacitor in fF, to two figures."""
    ohms = float(f"{HOLD_TIME / (capacitance * 1e-15):.2g}")
    return f"{ohms / 1e6:g}meg*rscale" if ohms >= 1e6 else f"{ohms / 1e3:g}k*rscale"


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

    def fet(self, model, drain, gate, source, fins, mult, note):
        self.groups[-1][1].append(("fet", model, (drain, gate, source), fins, mult, note))

    def cap(self, top, bottom, value, note):
        self.groups[-1][1].append(("cap", None, (top, bottom), value, None, note))

    def res(self, top, bottom, value, note):
        self.groups[-1][1].append(("res", None, (top, bottom), value, None, note))

    def nets(self):
        seen = {}
        for _, devices in self.groups:
            for _, _, nodes, _, _, _ in devices:
                for net in nodes:
                    seen.setdefault(net, None)
        return list(seen)

    def local_nets(self):
        return [net for net in self.nets() if net not in self.ports]


def inverter(block, a, y, p_fins, n_fins, mult, note):
    block.fet("pmos_lvt", y, a, "vdd", p_fins, mult, note)
    block.fet("nmos_lvt", y, a, "vss", n_fins, mult, note)


def stage(block, index):
    node = f"ring{index}"
    driver = f"ring{(index - 2) % STAGES + 1}"
    block.group(f"stage {index}")
    above = "vdd"
    for level in (1, 2):
        block.fet("pmos_lvt", f"{node}_up{level}", driver, above, PULL_UP_FINS, RING_MULT,
                  "stacked for lower flicker noise")
        above = f"{node}_up{level}"
    block.fet("pmos_lvt", node, driver, above, PULL_UP_FINS, RING_MULT, "stacked for lower flicker noise")
    block.fet("nmos_lvt", node, driver, f"{node}_down", PULL_DOWN_FINS, RING_MULT,
              "stacked for lower flicker noise")
    block.fet("nmos_lvt", f"{node}_down", driver, f"{node}_foot", PULL_DOWN_FINS, RING_MULT,
              "stacked for lower flicker noise")
    block.fet("nmos_lvt", f"{node}_foot", "vdd", "vss", FOOTER_FINS, RING_MULT,
              "fixed footer, keeps the starving light")
    block.fet("nmos_slvt", f"{node}_foot", "vctrl", "vss", CONTROL_FINS, RING_MULT,
              "starving by vctrl, low threshold for 0.2 V")
    block.cap(node, "vss", f"{FIXED_LOAD}*cscale", "fixed load, sets the top band")


def bank(block, index):
    node = f"ring{index}"
    half = f"{node}_half"
    block.group(f"bank {index}")
    for bit in range(4):
        weight = 2 ** bit
        fine = f"{node}_fine{bit}"
        block.cap(node, fine, f"{FINE_UNIT * weight:g}f*cscale", f"fine step {weight}")
        block.fet("nmos_lvt", fine, f"select{bit}", "vss", SWITCH_FINS, FINE_SWITCH * weight,
                  "switch, on resistance well below the capacitor's")
        block.res(fine, f"band{bit}", hold(FINE_UNIT * weight), "holds the open switch off")
    for bit in range(4):
        weight = 2 ** bit
        low = f"{node}_low{bit}"
        block.cap(node, low, f"{LOW_UNIT * weight:g}f*cscale", f"low half step {weight}")
        block.fet("nmos_lvt", low, f"select{bit}", half, SWITCH_FINS, LOW_SWITCH * weight,
                  "switch, in series with the half switch")
        block.res(low, "vdd", hold(LOW_UNIT * weight), "holds the open switch off")
    block.cap(node, half, f"{HALF_CAP:g}f*cscale", "half step")
    block.fet("nmos_lvt", half, "select4", "vss", SWITCH_FINS, HALF_SWITCH,
              "switch, carries the half and low capacitors")
    block.res(half, "band4", hold(HALF_CAP), "holds the open switch off")


def vco():
    block = Block("vco", "three-stage starved ring with a band bank",
                  ["vctrl", "band4", "band3", "band2", "band1", "band0"], ["out"])
    for index in range(1, STAGES + 1):
        stage(block, index)
    for index in range(1, STAGES + 1):
        bank(block, index)
    block.group("band select")
    for bit in range(5):
        inverter(block, f"band{bit}", f"select{bit}", 2, 2, 1, "static, drives the switch gates")
    block.group("output")
    inverter(block, f"ring{STAGES}", "tap", 3, 2, 1, "light tap on the ring")
    inverter(block, "tap", "out", 6, 4, 1, "full swing into buf and div2")
    return block


def buf():
    block = Block("buf", "tapered inverter chain into the clock spine", ["in"], ["out"])
    block.group("chain")
    inverter(block, "in", "stage1", 3, 2, 1, "light load on the ring output")
    inverter(block, "stage1", "stage2", 5, 4, 4, "taper")
    inverter(block, "stage2", "stage3", 5, 4, 16, "taper")
    inverter(block, "stage3", "out", 5, 4, 64, "10 ps edges into 100 fF")
    return block


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

PIN = {"pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
       "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
       "cap": {"p": (0, -30), "m": (0, 30)},
       "res": {"P": (0, -30), "M": (0, 30)}}


class Sheet:
    def __init__(self):
        self.lines = []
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
    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    sheet.text(0, -300, f"{block.name}.sch    {block.description}", 0.6)
    sheet.text(0, -250, "Drawn by ring_sch.py from its device lists")

    for index, net in enumerate(block.ports):
        kind = "iopin" if net in SUPPLIES else "opin" if net in block.outputs else "ipin"
        sheet.add(f"devices/{kind}.sym", -300, index * 30, f"name=p{index + 1} lab={net}")

    transistors = capacitors = resistors = 0
    for column, (title, devices) in enumerate(block.groups):
        x = column * 320
        sheet.text(x - 40, -120, title)
        for row, (kind, model, nodes, size, mult, note) in enumerate(devices):
            y = row * 120
            if kind == "cap":
                capacitors += 1
                sheet.add("symbols/cap.sym", x, y, f'name=C{capacitors} value="\\{{{size}\\}}" note="{note}"')
                for pin, net in zip("pm", nodes):
                    dx, dy = PIN["cap"][pin]
                    sheet.label(x + dx, y + dy, net)
                continue
            if kind == "res":
                resistors += 1
                sheet.add("symbols/res.sym", x, y, f'name=R{resistors} value="\\{{{size}\\}}" note="{note}"')
                for pin, net in zip("PM", nodes):
                    dx, dy = PIN["res"][pin]
                    sheet.label(x + dx, y + dy, net)
                continue
            transistors += 1
            polarity = model[:4]
            sheet.add(f"symbols/{'nfet' if polarity == 'nmos' else 'pfet'}.sym", x, y,
                      f'name=M{transistors} model={model} nfin={size} m={mult} note="{note}"')
            bulk = "vss" if polarity == "nmos" else "vdd"
            for pin, net in zip("dgsb", (*nodes, bulk)):
                dx, dy = PIN[polarity][pin]
                sheet.label(x + dx, y + dy, net, right=dx > 0)

    # one wire load on every local net
    top = 120 * max(len(devices) for _, devices in block.groups) + 200
    for index, net in enumerate(block.local_nets()):
        x, y = (index % 16) * 120, top + (index // 16) * 160
        capacitors += 1
        sheet.add("symbols/cap.sym", x, y, f'name=C{capacitors} value="\\{{cwire\\}}" note="wire load"')
        sheet.label(x, y - 30, net)
        sheet.label(x, y + 30, "vss")

    (BLOCKS / f"{block.name}.sch").write_text("\n".join(header + sheet.lines) + "\n")
    return transistors


def symbol(block):
    inputs = list(SUPPLIES) + block.inputs
    height = 20 * max(len(inputs), len(block.outputs)) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"B 4 -100 -20 100 {height} {{}}",
             "T {@symname} -40 -50 0 0 0.3 0.3 {}", "T {@name} -40 -70 0 0 0.2 0.2 {}"]
    for index, name in enumerate(inputs):
        y = 20 * index
        direction = "inout" if name in SUPPLIES else "in"
        lines += [f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={name} dir={direction}}}",
                  f"L 4 -120 {y} -100 {y} {{}}", f"T {{{name}}} -95 {y - 5} 0 0 0.15 0.15 {{}}"]
    for index, name in enumerate(block.outputs):
        y = 20 * index
        lines += [f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={name} dir=out}}",
                  f"L 4 100 {y} 120 {y} {{}}", f"T {{{name}}} 95 {y - 5} 0 1 0.15 0.15 {{}}"]
    (BLOCKS / f"{block.name}.sym").write_text("\n".join(lines) + "\n")


def main():
    for block in (vco(), buf()):
        transistors = draw(block)
        symbol(block)
        print(f"{block.name}: {transistors} transistors, {len(block.local_nets())} local nets")


if __name__ == "__main__":
    main()
