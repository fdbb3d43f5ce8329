import re

from measure import MeasureError, state


def subckt_devices(text, name):
    """{device: (model, drain, gate, source)} of the X and M lines of one .subckt, lower case."""
    lines = []
    for raw in state.subckt_lines(text, name):
        if raw.split()[:1] == ["+"] and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        elif raw.strip():
            lines.append(raw)
    devices = {}
    for line in lines:
        words = [word.lower() for word in line.split()]
        if words[0][0] not in "xm":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) < 5:
            continue
        devices[words[0]] = (nets[4], nets[0], nets[1], nets[2])
    return devices


def counterpart(device, drawn):
    """The first drawn device with the schematic device's model and gate, and its drain and source either way."""
    model, drain, gate, source = device
    for name, (other_model, other_drain, other_gate, other_source) in drawn.items():
        if other_model == model and other_gate == gate and {other_drain, other_source} == {drain, source}:
            return name
    return None


def map_references(lines, prefix, schematic, netlist):
    """Device references under an instance path, moved to the extracted device on the same nets.

    Where the netlist holds the schematic's device names, the lines come back unchanged.
    """
    pattern = re.compile(rf"(@n\.{re.escape(prefix.lower())})(x\w+)(\.)", re.I)
    mapped = {}

    def replace(match):
        name = match[2].lower()
        if name in netlist:
            return match[0]
        if name not in schematic:
            raise MeasureError(f"{prefix}{name} is in neither the schematic nor the extracted netlist")
        if name not in mapped:
            mapped[name] = counterpart(schematic[name], netlist)
            if mapped[name] is None:
                raise MeasureError(f"no extracted device on the nets of {prefix}{name}")
        return match[1] + mapped[name] + match[3]

    return [pattern.sub(replace, line) for line in lines]
