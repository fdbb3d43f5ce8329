import math
import re
from pathlib import Path

from measure import MeasureError, name_value

IC_LINE = re.compile(r"\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)", re.I)

# pseudo-resistor nodes and the net that each one must follow at DC
PSEUDO_NODES = {
    "xdut.xlna.sump": "xdut.xlna.lsp",
    "xdut.xlna.dcp": "xdut.xlna.lsp",
    "xdut.xlna.summ": "xdut.xlna.lsn",
    "xdut.xlna.dcn": "xdut.xlna.lsn",
    "xdut.xlna.gnp": "xdut.vbn",
    "xdut.xlna.gnm": "xdut.vbn",
    "xdut.xbuf.summ": "outp",
    "xdut.xbuf.dcp": "outp",
    "xdut.xbuf.sump": "outn",
    "xdut.xbuf.dcn": "outn",
}
RESET_NODE = "xdut.por"
RESET_LOW = 0.1  # share of vdd under which the reset counts as released


def read(path):
    """Node voltages of a wrnodev file, by lower-case node name."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path.name}: file missing") from None
    nodes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path.name}: line {number} is not a .ic line")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} has a non-numeric value") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path.name}: line {number} has a NaN or infinite value")
        nodes[match[1].lower()] = value
    if not nodes:
        raise MeasureError(f"{path.name}: no node voltages")
    return nodes


def source_nodes(lines, prefix=""):
    """Nodes that a voltage source among SPICE lines drives, named as seen from the top."""
    nodes = set()
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0][0].lower() in "veb":
            nodes.update(f"{prefix}{word.lower()}" for word in words[1:3] if word != "0")
    return nodes


def subckt_lines(text, name):
    """The body of one .subckt in a SPICE text."""
    body, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not body:
        raise MeasureError(f"no subcircuit {name}")
    return body


def settable(nodes, driven):
    """The recorded nodes that a node set may hint at: all but the source-driven ones and devices' inner nodes."""
    kept = {name: value for name, value in nodes.items() if name not in driven and "#" not in name}
    if not any(name.startswith("xdut.") for name in kept):
        raise MeasureError("no node of xdut in the state")
    return kept


def overrides(pairs, nodes):
    """{node: volts} from NODE=VOLTS words, for nodes that the state holds."""
    chosen = {}
    for pair in pairs:
        parsed = name_value(pair, "=")
        if parsed is None:
            raise MeasureError(f"node set '{pair}' is not NODE=VOLTS")
        name, volts = parsed
        if name.lower() not in nodes:
            raise MeasureError(f"node set on {name}, which the state does not hold")
        chosen[name.lower()] = volts
    return chosen


def started(nodes, pairs=(), released=()):
    """The state to start from: nodes under a released prefix dropped, then the NODE=VOLTS pairs put in."""
    chosen = overrides(pairs, nodes)
    kept = {name: value for name, value in nodes.items() if not any(name.startswith(prefix.lower()) for prefix in released)}
    return kept | chosen


def nodeset_lines(states, keyword=".nodeset"):
    """.nodeset (or .ic) lines from {code: {node: volts}}, each node's value chosen by the deck's parameter code."""
    if not states:
        raise MeasureError("no states")
    codes = sorted(states)
    names = set(states[codes[0]])
    for code in codes[1:]:
        if set(states[code]) != names:
            raise MeasureError(f"the state at code {code} holds other nodes than at code {codes[0]}")
    lines = []
    for name in sorted(names):
        value = f"{states[codes[-1]][name]:.6g}"
        for code in reversed(codes[:-1]):
            value = f"code == {code} ? {states[code][name]:.6g} : {value}"
        lines.append(f"{keyword} v({name})={{{value}}}")
    return lines


def check(nodes):
    """(volts, node) of the worst pseudo-resistor node error. Fails if the power-on reset is still asserted."""
    missing = [name for name in (RESET_NODE, "vdd", *PSEUDO_NODES, *PSEUDO_NODES.values()) if name not in nodes]
    if missing:
        raise MeasureError(f"operating point lacks {', '.join(sorted(set(missing)))}")
    if nodes[RESET_NODE] > RESET_LOW * nodes["vdd"]:
        raise MeasureError(f"power-on reset still asserted ({RESET_NODE} at {nodes[RESET_NODE]:.3f} V)")
    errors = {name: abs(nodes[name] - nodes[reference]) for name, reference in PSEUDO_NODES.items()}
    worst = max(errors, key=errors.get)
    return errors[worst], worst
