# ============================================================================
# pump_sch.py    draws the pfd, cp and lpf schematics and symbols
# ============================================================================
"""Writes blocks/NAME.sch and blocks/NAME.sym for pfd, cp and lpf.

Run from the project root as `python3 blocks/pump_sch.py`, then export the
netlists with `make blocks/pfd.spice blocks/cp.spice blocks/lpf.spice`.
The schematics are generated, so edit the device lists here and draw again.
"""

from pathlib import Path

BLOCKS = Path(__file__).resolve().parent


# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------

class Block:
    def __init__(self, name, description, ports):
        self.name = name
        self.description = description
        self.ports = [net for _, net in ports]
        self.directions = dict((net, kind) for kind, net in ports)
        self.groups = []
        self.stacks = 0

    def group(self, title):
        self.groups.append((title, []))

    def fet(self, kind, drain, gate, source, fins, note, count=1, flavour="lvt", bulk=None):
        model = f"{'nmos' if kind == 'n' else 'pmos'}_{flavour}"
        if bulk is None:
            bulk = "vss" if kind == "n" else "vdd"
        self.groups[-1][1].append(("fet", kind, model, drain, gate, source, bulk, fins, count, note))

    def stack(self, kind, drain, gate, source, length, fins, count, note, flavour="lvt", bulk=None):
        """Series devices that act as one long device, internal nodes named after the drain."""
        self.stacks += 1
        nodes = [drain] + [f"{drain}_{kind}{self.stacks}_{index}" for index in range(1, length)] + [source]
        for index in range(length):
            self.fet(kind, nodes[index], gate, nodes[index + 1], fins, note, count, flavour, bulk)

    def cap(self, name, top, bottom, value, note):
        self.groups[-1][1].append(("cap", top, bottom, value, note, name))

    def res(self, name, top, bottom, value, note):
        self.groups[-1][1].append(("res", top, bottom, value, note, name))

    def nets(self):
        seen = {}
        for _, devices in self.groups:
            for device in devices:
                pins = device[3:7] if device[0] == "fet" else device[1:3]
                for net in pins:
                    seen.setdefault(net, None)
        return list(seen)

    def local_nets(self):
        return [net for net in self.nets() if net not in self.ports]

    def transistors(self):
        return sum(1 for _, devices in self.groups for device in devices if device[0] == "fet")


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def inverter(block, a, y, fins=1, note="least size", pfins=None):
    block.fet("p", y, a, "vdd", pfins or fins, note)
    block.fet("n", y, a, "vss", fins, note)


def nand(block, inputs, y, fins=1, note="least size", pfins=None):
    for a in inputs:
        block.fet("p", y, a, "vdd", pfins or fins, note)
    above = y
    for index, a in enumerate(inputs):
        below = "vss" if index == len(inputs) - 1 else f"{y}_n{index + 1}"
        block.fet("n", above, a, below, fins, note)
        above = below


def nor(block, inputs, y, fins=1, note="least size", pfins=None):
    for a in inputs:
        block.fet("n", y, a, "vss", fins, note)
    below = y
    for index, a in enumerate(inputs):
        above = "vdd" if index == len(inputs) - 1 else f"{y}_p{index + 1}"
        block.fet("p", below, a, above, pfins or fins, note)
        below = above


def and_or_invert(block, pairs, y, fins=1, note="least size"):
    """y = not (a0 b0 + a1 b1 + ...), a pair of one name is a single input"""
    for index, pair in enumerate(pairs):
        if len(pair) == 1:
            block.fet("n", y, pair[0], "vss", fins, note)
        else:
            middle = f"{y}_n{index + 1}"
            block.fet("n", y, pair[0], middle, fins, note)
            block.fet("n", middle, pair[1], "vss", fins, note)
    below = y
    for index, pair in enumerate(pairs):
        above = "vdd" if index == len(pairs) - 1 else f"{y}_p{index + 1}"
        for a in pair:
            block.fet("p", below, a, above, fins, note)
        below = above


def transmission(block, a, y, on, off, fins=1, count=1, note="pass gate", bulk=None):
    """a to y while on is high and off is low"""
    block.fet("n", y, on, a, fins, note, count)
    block.fet("p", y, off, a, fins, note, count, bulk=bulk)


# ----------------------------------------------------------------------------
# Phase-frequency detector
# ----------------------------------------------------------------------------

def delay_line(block, a, y, stages, load, note):
    """Even count of inverters, each loaded with a designed capacitor."""
    nodes = [a] + [f"{y}_d{index}" for index in range(1, stages)] + [y]
    for index in range(stages):
        inverter(block, nodes[index], nodes[index + 1], note=note)
        if load and index < stages - 1:
            block.cap(f"C{y}{index + 1}", nodes[index + 1], "vss", f"\\{{{load}*cscale\\}}", "delay load")


def clocked_inverter(block, a, y, on, off, note="keeper, least size"):
    """y = not a while on is high and off is low, floating otherwise"""
    block.fet("p", y, off, f"{y}_up", 1, note)
    block.fet("p", f"{y}_up", a, "vdd", 1, note)
    block.fet("n", y, on, f"{y}_down", 1, note)
    block.fet("n", f"{y}_down", a, "vss", 1, note)


def static_flop(block, name, d, q, clock, clock_b):
    """Rising-edge master-slave flop with keepers, q = d."""
    master, master_b, slave = f"{name}_master", f"{name}_master_b", f"{name}_slave"
    transmission(block, d, master, clock_b, clock, note="master pass gate")
    inverter(block, master, master_b, note="master latch")
    clocked_inverter(block, master_b, master, clock, clock_b, note="master keeper")
    transmission(block, master_b, slave, clock, clock_b, note="slave pass gate")
    inverter(block, slave, q, note="slave latch")
    clocked_inverter(block, q, slave, clock_b, clock, note="slave keeper")


def reset_flop(block, side, clock, reset):
    """TSPC flop with its input tied high, q rises on the clock edge, reset clears it.

    first falls while reset is high and is precharged while the clock is low,
    and second = not (clock and first), so q = not second."""
    first, second, q = f"{side}_first", f"{side}_second", f"{side}_q"
    block.fet("p", f"{first}_p", reset, "vdd", 2, "precharge")
    block.fet("p", first, clock, f"{first}_p", 2, "precharge")
    block.fet("n", first, reset, "vss", 2, "reset pull-down")
    block.fet("p", second, clock, "vdd", 2, "output pull-up")
    block.fet("p", second, first, "vdd", 2, "clears second on reset")
    block.fet("n", second, clock, f"{second}_n", 2, "evaluate")
    block.fet("n", f"{second}_n", first, "vss", 2, "evaluate")
    inverter(block, second, q, fins=2, note="flop output")


def pump_drive(block, q, out, out_b):
    """q to out through two inverters and to out_b through a pass gate and
    one inverter, so the two edges leave together."""
    inverter(block, q, f"{out}_i", fins=2, note="output buffer")
    inverter(block, f"{out}_i", out, fins=4, note="drives the pump gates")
    transmission(block, q, f"{out_b}_t", "vdd", "vss", fins=2, note="always on, matches one inverter")
    inverter(block, f"{out_b}_t", out_b, fins=4, note="drives the pump gates")


def pfd():
    block = Block("pfd", "phase-frequency detector with overrun flag",
                  [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "rst"), ("ipin", "ref"), ("ipin", "fb"),
                   ("opin", "up"), ("opin", "upb"), ("opin", "dn"), ("opin", "dnb"), ("opin", "near")])

    block.group("input buffers")
    inverter(block, "ref", "ref_b", fins=2, note="input buffer")
    inverter(block, "ref_b", "ref_ck", fins=2, note="clocks the up flop")
    inverter(block, "fb", "fb_b", fins=2, note="input buffer")
    inverter(block, "fb_b", "fb_ck", fins=2, note="clocks the down flop")
    inverter(block, "rst", "rst_b", note="input buffer")

    block.group("up flop")
    reset_flop(block, "up", "ref_ck", "reset")
    block.group("down flop")
    reset_flop(block, "dn", "fb_ck", "reset")

    # The two inverters in the reset path set the overlap of up and dn, which
    # must outlast the turn-on of the pump switches to avoid a dead zone.
    block.group("reset")
    nand(block, ["up_q", "dn_q"], "both_b", fins=2, note="both flops set")
    delay_line(block, "both_b", "both_late", 2, None, "reset delay")
    nand(block, ["both_late", "rst_b"], "reset", fins=2, note="reset, or held while rst is high")

    block.group("pump outputs")
    pump_drive(block, "up_q", "up", "upb")
    pump_drive(block, "dn_q", "dn", "dnb")

    block.group("overrun window")
    delay_line(block, "up_q", "up_late", 6, "1.2f", "window delay")
    delay_line(block, "dn_q", "dn_late", 6, "1.2f", "window delay")
    and_or_invert(block, [("up_q", "up_late"), ("dn_q", "dn_late")], "over_b", note="pulse outlasts the window")
    inverter(block, "over_b", "over", note="sets the flag")

    # Overruns are collected through the cycle and handed to the output flop
    # on the falling edge of ref, so near changes only in mid-cycle, far from
    # the rising edge on which the logic samples it. A pulse that is still
    # running at the hand-over keeps the collector set for the next cycle.
    block.group("overrun collector")
    delay_line(block, "ref_b", "clear_start", 2, "1.5f", "clear after the hand-over")
    delay_line(block, "clear_start", "clear_end", 2, "1.5f", "clear width")
    inverter(block, "clear_end", "clear_end_b", note="clear width")
    nand(block, ["clear_start", "clear_end_b"], "clear_b", note="clear pulse")
    and_or_invert(block, [("over",), ("seen", "clear_b")], "seen_b", note="collector latch, set wins")
    inverter(block, "seen_b", "seen", note="collector latch")

    block.group("near output")
    static_flop(block, "hold", "seen", "held", "ref_b", "ref_ck")
    inverter(block, "held", "near", fins=2, note="drives the logic input")
    return block


# ----------------------------------------------------------------------------
# Charge pump
# ----------------------------------------------------------------------------

# One unit cell carries 2.5 uA through a stack of STACK devices of UNIT_FINS
# fins and UNIT_COUNT copies. Every mirror, its diode and the replica use this
# density, so the ratios hold at every code and corner.
STACK = 20
UNIT_FINS = 4
UNIT_COUNT = {"n": 3, "p": 5}
GROUPS = [("fixed", 8), ("icp0", 1), ("icp1", 2), ("icp2", 4), ("icp3", 8), ("icp4", 16)]
REPLICA_UNITS = 16


def mirror(block, kind, drain, gate, source, units, note):
    block.stack(kind, drain, gate, source, STACK, UNIT_FINS, UNIT_COUNT[kind] * units,
                f"{units} units of {STACK * UNIT_FINS * UNIT_COUNT[kind]} fins, {note}")


def follower(block, name, signal, out, tail_p, tail_n, tail, pair, load, note):
    """Unity-gain buffer from complementary pairs with mirror loads summed at out.

    The output sits at the input level, so the n pair keeps its drain
    headroom at the top of the 0.2 to 0.5 V window and the p pair at the
    bottom. tail, pair and load are (stack, fins, count)."""
    n_tail, p_tail = f"{name}_ntail", f"{name}_ptail"
    n_load, p_load = f"{name}_nload", f"{name}_pload"
    block.stack("n", n_tail, tail_n, "vss", *tail, f"n pair tail, {note}")
    block.stack("n", n_load, signal, n_tail, *pair, f"n input pair, {note}")
    block.stack("n", out, out, n_tail, *pair, f"n input pair, {note}")
    block.stack("p", n_load, n_load, "vdd", *load, f"n pair load, {note}")
    block.stack("p", out, n_load, "vdd", *load, f"n pair load, {note}")
    block.stack("p", p_tail, tail_p, "vdd", *tail, f"p pair tail, {note}")
    block.stack("p", p_load, signal, p_tail, *pair, f"p input pair, {note}")
    block.stack("p", out, out, p_tail, *pair, f"p input pair, {note}")
    block.stack("n", p_load, p_load, "vss", *load, f"p pair load, {note}")
    block.stack("n", out, p_load, "vss", *load, f"p pair load, {note}")


# Short stacks at the density of the mirror units: p (8 long, 8 fins wide)
# and n (10 long, 6 fins wide) each carry one unit of 2.5 uA at the voltage
# of the main gates. They set the amplifier tails.
P_UNIT = (8, 4, 2)
N_UNIT = (10, 3, 2)

# The amplifier's diodes run in weak inversion, the p ones near 0.45 V and
# the n ones near 0.2 V at the slow corner, so that the n pair keeps its
# drain headroom with its inputs at 0.5 V and the p pair with them at 0.2 V.
P_LOAD = (8, 4, 16)
P_LOAD_HALF = (8, 4, 8)
N_LOAD = (8, 4, 20)
N_LOAD_HALF = (8, 4, 10)


def amplifier(block, name, plus, minus, out, tail_p, tail_n, pair, note):
    """Complementary pairs into diode loads, mirrored to out, gain from plus to out.

    The pairs work into diodes, so neither needs headroom at out, which sits
    at the n gate voltage while the inputs span 0.2 to 0.5 V. The n pair's
    plus side and the p pair's minus side add in one p diode (source), the
    other two add in one n diode (sink)."""
    n_tail, p_tail = f"{name}_ntail", f"{name}_ptail"
    source, sink = f"{name}_source", f"{name}_sink"
    n_minus, p_minus = f"{name}_nminus", f"{name}_pminus"
    block.stack("n", n_tail, tail_n, "vss", *N_UNIT, f"n pair tail, {note}")
    block.stack("n", source, plus, n_tail, *pair, f"n input pair, {note}")
    block.stack("n", n_minus, minus, n_tail, *pair, f"n input pair, {note}")
    block.stack("p", p_tail, tail_p, "vdd", *P_UNIT, f"p pair tail, {note}")
    block.stack("p", sink, plus, p_tail, *pair, f"p input pair, {note}")
    block.stack("p", p_minus, minus, p_tail, *pair, f"p input pair, {note}")
    block.stack("p", n_minus, n_minus, "vdd", *P_LOAD_HALF, f"diode, {note}")
    block.stack("p", sink, n_minus, "vdd", *P_LOAD_HALF, f"folds into the sink, {note}")
    block.stack("n", p_minus, p_minus, "vss", *N_LOAD_HALF, f"diode, {note}")
    block.stack("n", source, p_minus, "vss", *N_LOAD_HALF, f"folds into the source, {note}")
    block.stack("p", source, source, "vdd", *P_LOAD, f"source diode, {note}")
    block.stack("p", out, source, "vdd", *P_LOAD, f"output source, {note}")
    block.stack("n", sink, sink, "vss", *N_LOAD, f"sink diode, {note}")
    block.stack("n", out, sink, "vss", *N_LOAD, f"output sink, {note}")


def cp():
    bits = [f"icp{index}" for index in range(4, -1, -1)]
    block = Block("cp", "charge pump with replica amplifier and trim",
                  [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "up"), ("ipin", "upb"),
                   ("ipin", "dn"), ("ipin", "dnb")] + [("ipin", bit) for bit in bits]
                  + [("iopin", "iref"), ("opin", "out")])

    # iref is the diode of the p mirrors, the bias block sinks 10 uA from it
    block.group("reference")
    mirror(block, "p", "iref", "iref", "vdd", 4, "reference diode")

    block.group("amplifier bias")
    block.stack("p", "bias_n", "iref", "vdd", *P_UNIT, "one unit")
    block.stack("n", "bias_n", "bias_n", "vss", *N_UNIT, "tail reference")

    block.group("switch drive")
    inverter(block, "en", "en_b", note="enable")
    nand(block, ["up", "en"], "up_on_b", fins=4, note="drives the up switches")
    nor(block, ["upb", "en_b"], "up_off_b", fins=4, pfins=8, note="drives the up dump switches")
    nor(block, ["dnb", "en_b"], "dn_on", fins=4, pfins=8, note="drives the down switches")
    nand(block, ["dn", "en"], "dn_off", fins=4, note="drives the down dump switches")

    # Each group has its own switches, scaled with its units, so every switch
    # runs at the density of the replica and drops the same voltage.
    for name, units in GROUPS:
        block.group(f"group {name}")
        pgate, ngate = ("iref", "down_gate") if name == "fixed" else (f"{name}_pg", f"{name}_ng")
        if name != "fixed":
            on, off = f"{name}_on", f"{name}_off"
            inverter(block, name, off, note="trim bit")
            inverter(block, off, on, note="trim bit")
            transmission(block, "iref", pgate, on, off, fins=2, note="joins the p gates")
            block.fet("p", pgate, on, "vdd", 1, "holds the p group off")
            transmission(block, "down_gate", ngate, on, off, fins=2, note="joins the n gates")
            block.fet("n", ngate, off, "vss", 1, "holds the n group off")
        mirror(block, "p", f"{name}_pd", pgate, "vdd", units, "up current")
        block.fet("p", "out", "up_on_b", f"{name}_pd", 2, "up switch", count=units)
        block.fet("p", "dump", "up_off_b", f"{name}_pd", 2, "up dump switch", count=units)
        mirror(block, "n", f"{name}_nd", ngate, "vss", units, "down current")
        block.fet("n", "out", "dn_on", f"{name}_nd", 1, "down switch", count=units)
        block.fet("n", "dump", "dn_off", f"{name}_nd", 1, "down dump switch", count=units)

    # The amplifier sets the n gates so that the replica's up and down
    # currents agree with its middle node at the output voltage.
    block.group("replica")
    mirror(block, "p", "replica_pd", "iref", "vdd", REPLICA_UNITS, "replica up")
    block.fet("p", "replica", "vss", "replica_pd", 2, "replica of an up switch", count=REPLICA_UNITS)
    block.fet("n", "replica", "vdd", "replica_nd", 1, "replica of a down switch", count=REPLICA_UNITS)
    mirror(block, "n", "replica_nd", "down_gate", "vss", REPLICA_UNITS, "replica down")
    block.res("Rc", "replica", "replica_zero", "\\{10k*rscale\\}", "loop zero")
    block.cap("Cc", "replica_zero", "vss", "\\{5p*cscale\\}", "loop zero")
    block.cap("Cg", "down_gate", "vss", "\\{2p*cscale\\}", "dominant pole")

    block.group("replica amplifier")
    amplifier(block, "hold", "replica", "out", "down_gate", "iref", "bias_n", (4, 4, 24), "sized for offset")

    block.group("dump follower")
    follower(block, "dump", "out", "dump", "iref", "bias_n",
             (4, 4, 4), (4, 4, 4), (4, 4, 4), "current for the dump node")
    block.cap("Cd", "dump", "vss", "\\{2p*cscale\\}", "holds the dump node")
    return block


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

def lpf():
    block = Block("lpf", "loop filter with preset switches",
                  [("ipin", "in"), ("opin", "out"), ("iopin", "vss"), ("ipin", "preset"),
                   ("ipin", "presetb"), ("ipin", "vset")])

    block.group("filter")
    block.res("R1", "in", "zero", "\\{4.5k*rscale\\}", "sets the zero")
    block.cap("C1", "zero", "vss", "\\{160p*cscale\\}", "integrating capacitor")
    block.cap("C2", "in", "vss", "\\{4p*cscale\\}", "ripple capacitor")
    block.res("R3", "in", "out", "\\{10k*rscale\\}", "third pole")
    block.cap("C3", "out", "vss", "\\{0.6p*cscale\\}", "third pole")

    # The p-type bodies sit on presetb, which is at the supply whenever the
    # switches are open, so no junction leaks into the filter while in lock.
    block.group("preset switches")
    transmission(block, "vset", "zero", "preset", "presetb", fins=4, count=40, bulk="presetb",
                 note="about 100 Ohm, C1 settles in 20 ns")
    transmission(block, "vset", "in", "preset", "presetb", fins=4, count=4, bulk="presetb",
                 note="about 1 kOhm into C2")
    transmission(block, "vset", "out", "preset", "presetb", fins=2, count=1, bulk="presetb",
                 note="C3 alone, least size")
    return block


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

PIN = {"p": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
       "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}}
ROWS = 12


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
    sheet.text(0, -250, "Drawn by pump_sch.py from its device lists")

    for index, net in enumerate(block.ports):
        sheet.add(f"devices/{block.directions[net]}.sym", -300, index * 30, f"name=p{index + 1} lab={net}")

    counts = {"fet": 0, "cap": 0, "res": 0}
    designed = sum(1 for _, devices in block.groups for device in devices if device[0] == "cap")
    column = 0
    for title, devices in block.groups:
        sheet.text(column * 320 - 40, -120, title)
        for row, device in enumerate(devices):
            if row and row % ROWS == 0:
                column += 1
            x, y = column * 320, (row % ROWS) * 120
            counts[device[0]] += 1
            if device[0] == "fet":
                _, kind, model, drain, gate, source, bulk, fins, count, note = device
                symbol = "symbols/nfet.sym" if kind == "n" else "symbols/pfet.sym"
                sheet.add(symbol, x, y, f'name=M{counts["fet"]} model={model} nfin={fins} m={count} note="{note}"')
                for pin, net in (("d", drain), ("g", gate), ("s", source), ("b", bulk)):
                    dx, dy = PIN[kind][pin]
                    sheet.label(x + dx, y + dy, net, right=dx > 0)
            else:
                kind, top, bottom, value, note, name = device
                sheet.add(f"symbols/{kind}.sym", x, y, f'name={name} value="{value}" note="{note}"')
                sheet.label(x, y - 30, top)
                sheet.label(x, y + 30, bottom)
        column += 1

    # one wire load on every local net
    top = 120 * ROWS + 200
    counts["cap"] = max(counts["cap"], designed)
    for index, net in enumerate(block.local_nets()):
        counts["cap"] += 1
        x, y = (index % 16) * 120, top + (index // 16) * 160
        sheet.add("symbols/cap.sym", x, y, f'name=C{counts["cap"]} value="\\{{cwire\\}}" note="wire load"')
        sheet.label(x, y - 30, net)
        sheet.label(x, y + 30, "vss")

    (BLOCKS / f"{block.name}.sch").write_text("\n".join(header + sheet.lines) + "\n")


def symbol(block):
    left = [net for net in block.ports if block.directions[net] != "opin"]
    right = [net for net in block.ports if block.directions[net] == "opin"]
    height = 20 * max(len(left), len(right)) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"B 4 -100 -20 100 {height} {{}}",
             "T {@symname} -40 -50 0 0 0.3 0.3 {}", "T {@name} -40 -70 0 0 0.2 0.2 {}"]
    # pins in port order, so the symbol matches the .subckt line
    for name in block.ports:
        kind = block.directions[name]
        direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
        if kind == "opin":
            y = 20 * right.index(name)
            lines += [f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={name} dir={direction}}}",
                      f"L 4 100 {y} 120 {y} {{}}", f"T {{{name}}} 95 {y - 5} 0 1 0.15 0.15 {{}}"]
        else:
            y = 20 * left.index(name)
            lines += [f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={name} dir={direction}}}",
                      f"L 4 -120 {y} -100 {y} {{}}", f"T {{{name}}} -95 {y - 5} 0 0 0.15 0.15 {{}}"]
    (BLOCKS / f"{block.name}.sym").write_text("\n".join(lines) + "\n")


def main():
    for block in (pfd(), cp(), lpf()):
        draw(block)
        symbol(block)
        print(f"{block.name}: {block.transistors()} transistors, {len(block.local_nets())} local nets")


if __name__ == "__main__":
    main()
