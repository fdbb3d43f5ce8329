#!/usr/bin/env python3
"""Place a leaf cell's device list as a label-connected xschem schematic."""
import argparse
import re
import sys

Z1, Z2, WMIN = 0.34, 0.38, 0.15  # um, the kit's junction-length defaults

PINS = {
    "nmos": [("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)],
    "pmos": [("d", 20, 30), ("g", -20, 0), ("s", 20, -30), ("b", 20, 0)],
    "cap": [("p", 0, -30), ("m", 0, 30)],
    "res": [("p", 0, -30), ("m", 0, 30)],
}
SYMBOL = {
    "sg13_lv_nmos": ("nmos", "sg13g2_pr/sg13_lv_nmos.sym"),
    "sg13_lv_pmos": ("pmos", "sg13g2_pr/sg13_lv_pmos.sym"),
    "cap_cmim": ("cap", "sg13g2_pr/cap_cmim.sym"),
    "rppd": ("res", "sg13g2_pr/rppd.sym"),
    "rhigh": ("res", "sg13g2_pr/rhigh.sym"),
}
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
CAP_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=@mm_ok"
COLUMNS = 6
PITCH_X, PITCH_Y = 520, 260


def micro(text):
    value = text.strip().lower().rstrip("m")
    if value.endswith("u"):
        return float(value[:-1])
    if value.endswith("n"):
        return float(value[:-1]) / 1000
    raise ValueError(f"size without a u or n suffix: {text}")


def junctions(width, fingers):
    """Junction areas (pF as um2 * 1e-12) and perimeters, as the kit computes them."""
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source = finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2)
    drain = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return source, drain, source_perimeter, drain_perimeter


def parse(path):
    lines = open(path).read().splitlines()
    header = [l for l in lines if l.lower().startswith(".subckt")]
    if len(header) != 1:
        sys.exit(f"{path}: need exactly one .subckt")
    words = header[0].split()
    cell, ports = words[1], words[2:]
    devices = []
    for line in lines:
        if not line.startswith("X"):
            continue
        body, _, note = line.partition(";")
        fields = body.split()
        model_at = next(i for i, f in enumerate(fields) if f in SYMBOL)
        params = dict(f.split("=", 1) for f in fields[model_at + 1:])
        devices.append((fields[0][1:], fields[1:model_at], fields[model_at], params, note.strip()))
    return cell, ports, devices


def place(cell, ports, devices, directions):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{Placed by tools/draft_schematic.py; this schematic is the source of {cell}}} -400 -320 0 0 0.3 0.3 {{}}")
    for index, port in enumerate(ports):
        kind = directions.get(port, "iopin")
        out.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    label = 0
    for index, (name, nets, model, params, note) in enumerate(devices):
        kind, symbol = SYMBOL[model]
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        if kind in ("nmos", "pmos"):
            width, fingers = micro(params["w"]), int(params.get("ng", "1"))
            area_s, area_d, perim_s, perim_d = junctions(width, fingers)
            attributes = (f"name={name} l={params['l']} w={params['w']} ng={fingers} m={params.get('m', '1')} "
                          f"model={model} spiceprefix=X\n"
                          f"as={area_s:.4g}p ad={area_d:.4g}p ps={perim_s:.4g}u pd={perim_d:.4g}u\n"
                          f"format=\"{MOS_FORMAT}\"")
        elif kind == "cap":
            attributes = (f"name={name} model={model} w={params['w']} l={params['l']} m={params.get('m', '1')} "
                          f"spiceprefix=X mm_ok=1\nformat=\"{CAP_FORMAT}\"")
        else:
            attributes = (f"name={name} model={model} w={params['w']} l={params['l']} m={params.get('m', '1')} "
                          f"b={params.get('b', '0')} body={nets[2]} spiceprefix=X")
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for (pin, dx, dy), net in zip(PINS[kind], nets):
            label += 1
            flip = 0 if dx < 0 else 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
        if note:
            out.append(f"T {{{note}}} {x + 60} {y - 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("devices", help="SPICE file with one .subckt, a device per line, '; reason' after it")
    parser.add_argument("schematic")
    parser.add_argument("--inputs", default="", help="ports drawn as ipin, comma separated")
    parser.add_argument("--outputs", default="", help="ports drawn as opin, comma separated")
    arguments = parser.parse_args()
    cell, ports, devices = parse(arguments.devices)
    directions = {port: "ipin" for port in arguments.inputs.split(",") if port}
    directions.update({port: "opin" for port in arguments.outputs.split(",") if port})
    with open(arguments.schematic, "w") as handle:
        handle.write(place(cell, ports, devices, directions))


if __name__ == "__main__":
    main()
