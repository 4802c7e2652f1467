# ----------------------------------------------------------------------------
# tap_path.py : DAC tap trees cut to the selected path of a held code
# ----------------------------------------------------------------------------
# A lane run holds its DAC codes for the whole transient, so each 140-device
# rdac_tap tree passes one tap and its other switches only sit there, yet
# every BSIM-CMG device costs the same CPU in each Newton iteration. For such
# a run the tree is cut to what the output sees: the on switches from the
# selected tap to the output, and beside each node of that path the off
# switch (or gate pair) that would join it to its sibling branch. That
# branch is always connected to some tap, the one that its lower code bits
# select, so the off switch's far terminal is tied to that tap, and the
# path's nodes see the same leakage and the same junction and gate loads as
# in the whole tree. The strings stay whole. A run that starts from zero
# differs while the supplies ramp, when the whole tree's other nodes charge
# too: the output recovers sooner from the ramp (lane.py).
#
# The gates of the kept switches keep their code lines: a true bit is the
# code port, and an inverted bit, which the tree's inverter drives to a rail
# for a held code, is that rail (vdd for a 0 bit, vss for a 1 bit), so the
# twelve code inverters go too. Switch sizes, flavours and wire capacitors
# are read from the netlisted tree, and the strings from spice/, so the cut
# trees follow the schematic and the string files.
#
# Each file holds one block under its own subckt name and ports (rdac64 and
# vref_dac), for the run folder of one run; the lane includes them in place
# of spice/rdac64.sp and spice/vref_dac.sp.
import re
from dataclasses import dataclass
from pathlib import Path

from ..corners import ROOT
from ..spice import LEVELS

NETLIST = ROOT / "build" / "netlist" / "rdac_tap.spice"
BITS = 6
CODES = 1 << BITS
TOP = "out"
# a code that keeps its tree whole in a block file
WHOLE = "whole"
# the tree instances of each block file and the code each one takes: each
# output has two trees behind a mux (spice/rdac64.sp), and the idle tree B
# holds the driving tree's code unless its own name is given
BLOCKS = {
    "rdac64": {"xsa": "code_s", "xsb": "code_sb", "xra": "code_r", "xrb": "code_rb"},
    "vref_dac": {"xta": "vref_code", "xtb": "vref_code_b"},
}
FALLBACK = {"code_sb": "code_s", "code_rb": "code_r", "vref_code_b": "vref_code"}


def held(codes, key):
    """The code a tree takes: its own name's, or for a B tree its A tree's."""
    if key in codes:
        return codes[key]
    return codes.get(FALLBACK.get(key, key))


@dataclass(frozen=True)
class Switch:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    size: str

    @property
    def kind(self):
        return self.model[0].lower()


@dataclass(frozen=True)
class Tree:
    ports: tuple      # subckt ports in order: tap0..tap63, code0..code5, out, vdd, vss
    switches: tuple   # pass devices; the code inverters are left out
    wires: dict       # wire capacitor of each tree node: node -> (name, value)


@dataclass(frozen=True)
class Kept:
    switch: Switch    # as in the tree, terminals and gate as written
    on: bool
    note: str         # why it stays


# ----------------------------------------------------------------------------
# Tree from its netlist
# ----------------------------------------------------------------------------
def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"a tap code is 0 to {CODES - 1}, not {code!r}")
    return code


def read_tree(path=NETLIST):
    """Ports, pass switches and node wires of the netlisted rdac_tap."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing {path}; run make netlist")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    ports, switches, wires, inside = None, [], {}, False
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt" and fields[1] == "rdac_tap":
            ports, inside = tuple(fields[2:]), True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("n"):
            if len(fields) < 7:
                raise ValueError(f"{path}: short device line {line!r}")
            name, drain, gate, source, bulk, model = fields[:6]
            if re.fullmatch(r"codeb\d", drain):
                continue  # code inverter
            switches.append(Switch(name, drain, gate, source, bulk, model, " ".join(fields[6:])))
        elif inside and head.startswith("c"):
            name, node, other, value = fields[0], fields[1], fields[2], " ".join(fields[3:])
            if other == "vss" and not re.fullmatch(r"codeb\d", node):
                wires[node] = (name, value)
    expected = tuple(f"tap{k}" for k in range(CODES)) + tuple(f"code{b}" for b in range(BITS)) + (TOP, "vdd", "vss")
    if ports != expected:
        raise ValueError(f"{path}: rdac_tap ports are not taps, code bits, out, vdd and vss")
    if not switches:
        raise ValueError(f"{path}: no switches")
    return Tree(ports, tuple(switches), wires)


# ----------------------------------------------------------------------------
# Cut tree
# ----------------------------------------------------------------------------
def bit_of(gate, code):
    """Level of a switch gate at the code: 1 or 0."""
    match = re.fullmatch(r"code(b?)(\d)", gate)
    if not match or int(match.group(2)) >= BITS:
        raise ValueError(f"switch gate {gate} is not a code line")
    bit = (code >> int(match.group(2))) & 1
    return 1 - bit if match.group(1) else bit


def conducts(switch, code):
    return bit_of(switch.gate, code) == (1 if switch.kind == "n" else 0)


def is_tap(node):
    return re.fullmatch(r"tap\d+", node) is not None


def joined(switches, code, start):
    """Nodes joined to start through the switches that conduct at the code."""
    links = {}
    for switch in switches:
        if conducts(switch, code):
            links.setdefault(switch.drain, set()).add(switch.source)
            links.setdefault(switch.source, set()).add(switch.drain)
    reached, todo = {start}, [start]
    while todo:
        for other in links.get(todo.pop(), ()):
            if other not in reached:
                reached.add(other)
                todo.append(other)
    return reached


def tap_of(switches, code, node):
    """The one tap that a tree node passes at the code."""
    taps = sorted(n for n in joined(switches, code, node) if is_tap(n))
    if len(taps) != 1:
        raise ValueError(f"at code {code} node {node} reaches taps {taps}, not one")
    return taps[0]


def rail_gate(gate, code):
    """The gate net of a kept switch: a true bit stays on its port, an
    inverted bit is the rail its inverter holds."""
    if gate.startswith("codeb"):
        return "vdd" if bit_of(gate, code) else "vss"
    return gate


def level(node):
    """Tree level of a node: taps 0, n<k>_<i> k, out BITS."""
    if node == TOP:
        return BITS
    match = re.fullmatch(r"n(\d)_\d+", node)
    return int(match.group(1)) if match else 0


def cut(tree, code):
    """Switches of the selected path and the off switch beside each of its nodes.

    Returns the kept switches from the output down and the path's nodes.
    """
    check_code(code)
    path = joined(tree.switches, code, TOP)
    taps = sorted(n for n in path if is_tap(n))
    if taps != [f"tap{code}"]:
        raise ValueError(f"code {code} reaches taps {taps}")
    nodes = sorted((n for n in path if not is_tap(n)), key=level, reverse=True)
    kept = []
    for switch in sorted(tree.switches, key=lambda s: (-max(level(s.drain), level(s.source)), s.name)):
        ends = (switch.drain, switch.source)
        if not any(end in nodes for end in ends):
            continue
        on = conducts(switch, code)
        upper, lower = sorted(ends, key=level, reverse=True)
        gate = rail_gate(switch.gate, code)
        if on:
            if lower not in path:
                raise ValueError(f"{switch.name} conducts at code {code} but leaves the path")
            where = f"selected tap {code}" if is_tap(lower) else lower
            note = f"on, level {level(upper)}: {where} to {upper}"
            kept.append(Kept(Switch(switch.name, switch.drain, gate, switch.source, switch.bulk, switch.model,
                                    switch.size), True, note))
            continue
        if upper not in nodes:
            raise ValueError(f"{switch.name} is off at code {code} with its output {upper} off the path")
        far = lower if is_tap(lower) else tap_of(tree.switches, code, lower)
        where = "sibling tap" if is_tap(lower) else f"sibling branch {lower}, at its tap"
        note = f"off, level {level(upper)}: {where} {far[3:]} beside {upper}"
        drain, source = (switch.drain, far) if switch.drain == upper else (far, switch.source)
        kept.append(Kept(Switch(switch.name, drain, gate, source, switch.bulk, switch.model, switch.size),
                         False, note))
    return kept, nodes


def subckt_text(tree, code, name):
    """The cut tree of one code as a subckt with rdac_tap's ports."""
    kept, nodes = cut(tree, code)
    ports = list(tree.ports)
    lines = [f"* tap tree at code {code}: {len(kept)} switches of {len(tree.switches)}, no code inverters",
             f".subckt {name} " + " ".join(ports[:16])]
    lines += ["+ " + " ".join(ports[i:i + 16]) for i in range(16, len(ports), 16)]
    for item in kept:
        s = item.switch
        lines.append(f"{s.name} {s.drain} {s.gate} {s.source} {s.bulk} {s.model} {s.size} ; {item.note}")
    for node in nodes:
        if node not in tree.wires:
            raise ValueError(f"no wire capacitor on tree node {node}")
        wire, value = tree.wires[node]
        lines.append(f"{wire} {node} vss {value} ; wire of path node {node}")
    lines.append(".ends")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Block files
# ----------------------------------------------------------------------------
def statements(text):
    """Lines of a spice file with continuations joined, comments kept as lines."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


def block_text(block, codes, tree=None, source=None):
    """One block's file: the string as in spice/, each tree its cut path.

    codes maps the names in BLOCKS[block] (code_s, code_r, vref_code, and
    for the idle B trees code_sb, code_rb, vref_code_b, which default to
    their A tree's) to the held codes. A name given as WHOLE keeps its tree
    whole, for a run that steps that code.
    """
    if block not in BLOCKS:
        raise ValueError(f"no tap trees known in block {block}")
    tree = read_tree() if tree is None else tree
    source = LEVELS / f"{block}.sp" if source is None else Path(source)
    whole = {inst for inst, key in BLOCKS[block].items() if held(codes, key) is WHOLE}
    if len(whole) == len(BLOCKS[block]):
        raise ValueError(f"every tree of {block} would stay whole")
    wanted = {inst: check_code(held(codes, key)) for inst, key in BLOCKS[block].items() if inst not in whole}
    lines = statements(source.read_text())
    # the source's banner (its first three lines) gives way to this file's
    if len(lines) < 3 or not all(line.startswith("* ---") for line in (lines[0], lines[2])):
        raise ValueError(f"{source}: no banner at the top")
    kept = ", ".join([f"{inst} code {code}" for inst, code in wanted.items()] + [f"{inst} whole" for inst in sorted(whole)])
    trees = "trees" if len(wanted) > 1 else "tree"
    out = ["* " + "-" * 76,
           f"* {block} with its tap {trees} cut to the selected path ({kept})",
           "* " + "-" * 76,
           "* Written for one run whose codes are held (nairn/blocks/tap_path.py):",
           f"* spice/{block}.sp with each rdac_tap tree cut to its selected path.",
           "* Codes other than these are not passed, whatever the code ports carry."]
    body, found = [], set()
    for line in lines[3:]:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "rdac_tap":
            inst = fields[0]
            if inst in whole:
                found.add(inst)
                body.append(line)
                continue
            if inst not in wanted:
                raise ValueError(f"{source}: tree instance {inst} is not one of {sorted(wanted)}")
            found.add(inst)
            words = fields[1:-1] + [f"{block}_tap_{inst}"]
            body.append(f"{inst} " + " ".join(words[:16]))
            body += ["+ " + " ".join(words[i:i + 16]) for i in range(16, len(words), 16)]
        else:
            body.append(line)
    if found != set(wanted) | whole:
        raise ValueError(f"{source}: tree instances {sorted(found)}, not {sorted(set(wanted) | whole)}")
    out += body
    for inst, code in wanted.items():
        out += ["", subckt_text(tree, code, f"{block}_tap_{inst}")]
    return "\n".join(out) + "\n"


def write(workdir, codes, tree=None, blocks=tuple(BLOCKS)):
    """The block files for a run's held codes, in its folder; returns
    {level name: path} for the deck's levels."""
    tree = read_tree() if tree is None else tree
    written = {}
    for block in blocks:
        path = Path(workdir) / f"{block}_path.sp"
        path.write_text(block_text(block, codes, tree))
        written[block] = path
    return written


def levels(names, written):
    """A deck's levels with the written blocks in place of spice/'s."""
    return tuple(written.get(name, name) for name in names)
