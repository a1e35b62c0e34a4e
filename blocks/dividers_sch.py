# ============================================================================
# dividers_sch.py    draws div2, presc and pcount schematics and symbols
# ============================================================================
"""Writes blocks/NAME.sch and blocks/NAME.sym for div2, presc and pcount.

Run from the project root as `python3 blocks/dividers_sch.py`, then export the
netlists with `make blocks/div2.spice blocks/presc.spice blocks/pcount.spice`.
The schematics are generated, so edit the device lists here and draw again.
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
        self.stacks = 0

    @property
    def ports(self):
        return list(SUPPLIES) + self.inputs + self.outputs

    def node(self, prefix):
        self.stacks += 1
        return f"{prefix}_stack{self.stacks}"

    def group(self, title):
        self.groups.append((title, []))

    def fet(self, kind, drain, gate, source, fins, note):
        model = "nmos_lvt" if kind == "n" else "pmos_lvt"
        self.groups[-1][1].append((kind, model, drain, gate, source, fins, note))

    def nets(self):
        seen = {}
        for _, devices in self.groups:
            for _, _, drain, gate, source, _, _ in devices:
                for net in (drain, gate, source):
                    seen.setdefault(net, None)
        return list(seen)

    def local_nets(self):
        return [net for net in self.nets() if net not in self.ports]


# ----------------------------------------------------------------------------
# Static gates
# ----------------------------------------------------------------------------

def inverter(block, a, y, fins=1, note="least size, light load"):
    block.fet("p", y, a, "vdd", fins, note)
    block.fet("n", y, a, "vss", fins, note)


def nand(block, inputs, y, fins=1, note="least size, settles within the cycle"):
    for a in inputs:
        block.fet("p", y, a, "vdd", fins, note)
    below = y
    for index, a in enumerate(inputs):
        node = "vss" if index == len(inputs) - 1 else f"{y}_stack{index + 1}"
        block.fet("n", below, a, node, fins, note)
        below = node


def nor(block, inputs, y, fins=1, note="least size, settles within the cycle"):
    for a in inputs:
        block.fet("n", y, a, "vss", fins, note)
    above = y
    for index, a in enumerate(inputs):
        node = "vdd" if index == len(inputs) - 1 else f"{y}_stack{index + 1}"
        block.fet("p", above, a, node, fins, note)
        above = node


def transmission(block, a, y, on, off, fins=1, note="least size pass gate"):
    """a to y while on is high and off is low"""
    block.fet("n", y, on, a, fins, note)
    block.fet("p", y, off, a, fins, note)


def network(block, kind, tree, top, bottom, fins, note, name):
    """Series-parallel switches from top to bottom; tree is a gate net or (joint, [trees]).

    In a series joint the first tree sits next to top.
    """
    if isinstance(tree, str):
        if kind == "n":
            block.fet("n", top, tree, bottom, fins, note)
        else:
            block.fet("p", bottom, tree, top, fins, note)
        return
    joint, parts = tree
    if joint == "parallel":
        for part in parts:
            network(block, kind, part, top, bottom, fins, note, name)
        return
    nodes = [top] + [block.node(name) for _ in parts[1:]] + [bottom]
    for part, upper, lower in zip(parts, nodes, nodes[1:]):
        network(block, kind, part, upper, lower, fins, note, name)


# ----------------------------------------------------------------------------
# True single-phase clock flops
# ----------------------------------------------------------------------------

def tspc(block, name, clock, q, pull_down, pull_up, fins=1, note="counter flop, least size", up_fins=None):
    """q = the first stage's gate (pull_down to vss, pull_up to vdd), sampled on the rising clock.

    The first stage is the gate with the clock PMOS between its pull-up and
    its output, so it follows the inputs while the clock is low.
    """
    first, second = f"{name}_first", f"{name}_second"
    network(block, "n", pull_down, first, "vss", fins, f"{note}, first stage", name)
    upper = block.node(name)
    block.fet("p", first, clock, upper, up_fins or fins, f"{note}, first stage clock")
    network(block, "p", pull_up, "vdd", upper, up_fins or fins, f"{note}, first stage", name)
    block.fet("p", second, clock, "vdd", fins, f"{note}, precharge")
    block.fet("n", second, first, f"{second}_stack", fins, f"{note}, evaluate")
    block.fet("n", f"{second}_stack", clock, "vss", fins, f"{note}, evaluate")
    block.fet("p", q, second, "vdd", fins, f"{note}, output pull-up")
    block.fet("n", q, clock, f"{q}_stack", fins, f"{note}, output pull-down")
    block.fet("n", f"{q}_stack", second, "vss", fins, f"{note}, output pull-down")


def tspc_inverting(block, name, d, clock, q, fins=1, note="counter flop, least size"):
    """q = not d"""
    tspc(block, name, clock, q, d, d, fins, note)


def tspc_nand(block, name, inputs, clock, q, fins=1, note="counter flop, least size"):
    """q = not (a b ...), the first input next to the first-stage node"""
    tspc(block, name, clock, q, ("series", inputs), ("parallel", inputs), fins, note)


def tspc_nor(block, name, inputs, clock, q, fins=1, note="counter flop, least size"):
    """q = not (a + b + ...)"""
    tspc(block, name, clock, q, ("parallel", inputs), ("series", inputs), fins, note)


# ----------------------------------------------------------------------------
# div2
# ----------------------------------------------------------------------------

def div2():
    block = Block("div2", "TSPC divide-by-2 of the ring output", ["ck"], ["q", "qb"])
    block.group("toggle flop")
    tspc_inverting(block, "toggle", "state", "ck", "state", 2, "sized for 1.1 times the ring top")
    block.group("output drive")
    inverter(block, "state", "qb", 3, "isolates the dynamic state node")
    inverter(block, "qb", "q", 8, "sharp edges into three TSPC flops")
    return block


# ----------------------------------------------------------------------------
# presc
# ----------------------------------------------------------------------------

def presc():
    """Two flops a and b, with b = a delayed and a = not (a sa + b sb).

    sa = not m1 and sb = m1 or m0 give a = not a (modulus 2),
    a = not (a or b) (modulus 3) and a = not b (modulus 4). out rises once a cycle.
    """
    block = Block("presc", "TSPC 2/3/4 prescaler clocked by div2", ["ck", "m1", "m0"], ["out"])

    block.group("modulus decode")
    inverter(block, "m1", "select_a", 1, "static select, least size")
    nor(block, ["m1", "m0"], "select_b_n", 1, "static select, least size")
    inverter(block, "select_b_n", "select_b", 1, "static select, least size")

    # a and b reach the first stage two inverters late, so that it has closed
    # before its own new state arrives; the selects sit next to the first-stage
    # node, so that a deselected branch cannot share charge into it
    block.group("flop a")
    tspc(block, "a", "ck", "a",
         ("parallel", [("series", ["select_a", "a_late"]), ("series", ["select_b", "b_late"])]),
         ("series", [("parallel", ["a_late", "select_a"]), ("parallel", ["b_late", "select_b"])]),
         2, "sized for 1.1 times half the ring top", up_fins=3)
    inverter(block, "a", "a_b", 2, "feeds flop b, the output and the feedback")
    inverter(block, "a_b", "a_late", 2, "feedback delay")

    block.group("flop b")
    tspc_inverting(block, "b", "a_b", "ck", "b", 2, "sized for 1.1 times half the ring top")
    inverter(block, "b", "b_b", 1, "feedback delay")
    inverter(block, "b_b", "b_late", 2, "feedback delay")

    block.group("output drive")
    inverter(block, "a_b", "out", 3, "drives the counter clock buffers")
    return block


# ----------------------------------------------------------------------------
# pcount
# ----------------------------------------------------------------------------

def pcount():
    """Four-cycle counter on pclk with the modulus of each coming cycle registered.

    count1 count0 step 00 01 11 10 (cycles 0 to 3) and reset holds 10, so the
    first period starts on the second pclk edge after rst falls. k is taken at
    the start of cycle 2, and on each edge m = (k >= 2j + 2, k == 2j + 1) is
    loaded for the coming cycle j.
    """
    inputs = ["ck", "ckr", "rst", "k2", "k1", "k0"]
    block = Block("pcount", "four-cycle counter, modulus decode and retiming",
                  inputs, ["m1", "m0", "pclk", "fb"])

    block.group("clock")
    inverter(block, "ck", "ck_b", 3, "first stage of the pclk buffer")
    inverter(block, "ck_b", "pclk", 6, "drives eleven flops and the band-search counter")

    block.group("reset")
    tspc_inverting(block, "reset", "rst", "pclk", "reset_b")
    inverter(block, "reset_b", "reset")

    # slow inputs next to the first-stage node, so that the inputs that switch
    # just after the clock edge cannot share charge into it
    block.group("cycle counter")
    tspc_nor(block, "count0", ["reset", "count1"], "pclk", "count0")
    tspc_nand(block, "count1", ["reset_b", "count0_b"], "pclk", "count1")
    inverter(block, "count0", "count0_b")
    inverter(block, "count1", "count1_b")

    block.group("k capture")
    nand(block, ["count0", "count1_b"], "cycle1_b")
    nand(block, ["cycle1_b", "reset_b"], "capture")
    inverter(block, "capture", "capture_b")
    for bit in (2, 1, 0):
        block.group(f"k{bit} register")
        transmission(block, f"k{bit}", f"held{bit}_next", "capture", "capture_b")
        transmission(block, f"held{bit}", f"held{bit}_next", "capture_b", "capture")
        tspc_inverting(block, f"held{bit}", f"held{bit}_next", "pclk", f"held{bit}_b")
        inverter(block, f"held{bit}_b", f"held{bit}")

    # cycle 3 takes k == 7 from before the capture
    block.group("seven register")
    tspc_nor(block, "seven", ["held2_b", "held1_b", "held0_b"], "pclk", "seven")

    # m1 for the coming cycle, chosen by the present one
    block.group("m1 select")
    nand(block, ["held2_b", "held1_b"], "above2")
    nor(block, ["held2_b", "held1_b"], "above6")
    transmission(block, "above2", "twice_even", "count1", "count1_b")
    transmission(block, "held2", "twice_even", "count1_b", "count1")
    transmission(block, "vss", "twice_odd", "count1", "count1_b")
    transmission(block, "above6", "twice_odd", "count1_b", "count1")
    transmission(block, "twice_even", "twice", "count0_b", "count0")
    transmission(block, "twice_odd", "twice", "count0", "count0_b")
    tspc_nand(block, "m1", ["reset_b", "twice"], "pclk", "m1_b", 2, "modulus register, fast path")
    inverter(block, "m1_b", "m1", 2, "drives the prescaler select")

    # m0 for the coming cycle, chosen by the present one
    block.group("m0 select")
    nor(block, ["held2", "held1", "held0_b"], "equal1")
    nor(block, ["held2", "held1_b", "held0_b"], "equal3")
    nor(block, ["held2_b", "held1", "held0_b"], "equal5")
    transmission(block, "equal1", "once_even", "count1", "count1_b")
    transmission(block, "equal3", "once_even", "count1_b", "count1")
    transmission(block, "seven", "once_odd", "count1", "count1_b")
    transmission(block, "equal5", "once_odd", "count1_b", "count1")
    transmission(block, "once_even", "once", "count0_b", "count0")
    transmission(block, "once_odd", "once", "count0", "count0_b")
    tspc_nand(block, "m0", ["reset_b", "once"], "pclk", "m0_b", 2, "modulus register, fast path")
    inverter(block, "m0_b", "m0", 2, "drives the prescaler select")

    # armed from cycle 3 of the first period, so the release itself gives no fb edge
    block.group("first period mask")
    tspc(block, "armed", "pclk", "armed_b",
         ("series", ["reset_b", ("parallel", ["armed", ("series", ["count1", "count0"])])]),
         ("parallel", ["reset_b", ("series", ["armed", ("parallel", ["count1", "count0"])])]))
    inverter(block, "armed_b", "armed")

    # the flop output dips on each ckr edge while high, so it is high only
    # while fb is, and two inverters square the dips away
    block.group("fb retiming")
    tspc_nor(block, "retime", ["armed_b", "count1"], "ckr", "period", 2, "retiming flop on div2 q")
    inverter(block, "period", "period_b", 2, "squares the flop output")
    inverter(block, "period_b", "fb", 6, "about 10 ps edges into the PFD, the logic and 2 fF of wire")
    return block


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

PIN = {"p": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
       "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}}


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
    sheet.text(0, -250, "Drawn by dividers_sch.py from its device lists")

    for index, net in enumerate(block.ports):
        kind = "iopin" if net in SUPPLIES else "opin" if net in block.outputs else "ipin"
        sheet.add(f"devices/{kind}.sym", -300, index * 30, f"name=p{index + 1} lab={net}")

    count = 0
    for column, (title, devices) in enumerate(block.groups):
        x = column * 320
        sheet.text(x - 40, -120, title)
        for row, (kind, model, drain, gate, source, fins, note) in enumerate(devices):
            count += 1
            y = row * 120
            symbol = "symbols/nfet.sym" if kind == "n" else "symbols/pfet.sym"
            sheet.add(symbol, x, y, f'name=M{count} model={model} nfin={fins} m=1 note="{note}"')
            bulk = "vss" if kind == "n" else "vdd"
            for pin, net in (("d", drain), ("g", gate), ("s", source), ("b", bulk)):
                dx, dy = PIN[kind][pin]
                sheet.label(x + dx, y + dy, net, right=dx > 0)

    # one wire load on every local net
    top = 120 * max(len(devices) for _, devices in block.groups) + 200
    for index, net in enumerate(block.local_nets()):
        x, y = (index % 16) * 120, top + (index // 16) * 160
        sheet.add("symbols/cap.sym", x, y, f'name=C{index + 1} value="\\{{cwire\\}}" note="wire load"')
        sheet.label(x, y - 30, net)
        sheet.label(x, y + 30, "vss")

    (BLOCKS / f"{block.name}.sch").write_text("\n".join(header + sheet.lines) + "\n")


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
    for block in (div2(), presc(), pcount()):
        draw(block)
        symbol(block)
        devices = sum(len(devices) for _, devices in block.groups)
        print(f"{block.name}: {devices} transistors, {len(block.local_nets())} local nets")


if __name__ == "__main__":
    main()
