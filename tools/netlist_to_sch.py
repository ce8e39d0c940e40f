#!/usr/bin/env python3
"""Netlist to xschem schematic"""
import re
import sys
from pathlib import Path

SYMBOLS = {
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["D", "G", "S", "B"],
                     [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["D", "G", "S", "B"],
                     [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["c0", "c1"], [(0, -30), (0, 30)]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", ["c0", "c1"], [(0, -30), (0, 30)]),
}
COLUMNS = 6
PITCH_X = 420
PITCH_Y = 260


def parse(text):
    title, name, ports, devices = None, None, [], []
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if title is None and line.startswith("*"):
            title = line.lstrip("* ").strip()
            continue
        if line.startswith("*"):
            continue
        body, _, comment = line.partition(";")
        words = body.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            break
        else:
            params = [w for w in words[1:] if "=" in w]
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes.pop()
            if model not in SYMBOLS:
                sys.exit(f"netlist_to_sch: unknown device {model} in: {raw}")
            devices.append((words[0], nodes, model, params, comment.strip()))
    if name is None:
        sys.exit("netlist_to_sch: no .subckt line")
    return title or name, name, ports, devices


def label(x, y, net, flip=False):
    return (f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} "
            f"{{name=l{abs(hash((x, y))) % 10**8} sig_type=std_logic lab={net}}}")


def write(title, name, ports, devices):
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{title}}} 0 -160 0 0 0.6 0.6 {{}}",
           "T {Typed out by tools/netlist_to_sch.py from the netlist of the same name in "
           "schematics/src; edit that netlist, not this file.} 0 -110 0 0 0.3 0.3 {}"]

    # ports along the top
    for index, port in enumerate(ports):
        x = index * 160
        out.append(f"C {{iopin.sym}} {x} -40 0 0 {{name=p{index + 1} lab={port}}}")

    # devices on a grid, a label on each pin
    for index, (ref, nodes, model, params, comment) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = 120 + (index // COLUMNS) * PITCH_Y
        symbol, pins, offsets = SYMBOLS[model]
        if len(nodes) != len(pins):
            sys.exit(f"netlist_to_sch: {ref} has {len(nodes)} nodes, {model} takes {len(pins)}")
        attrs = dict(p.split("=", 1) for p in params)
        attrs.setdefault("m", "1")
        fields = [f"name={ref[1:] if ref[0] in 'Xx' else ref}", f"model={model}", "spiceprefix=X"]
        fields += [f"{k}={v}" for k, v in attrs.items()]
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{chr(10).join(fields)}}}")
        for net, (dx, dy) in zip(nodes, offsets):
            out.append(label(x + dx, y + dy, net, flip=dx > 0))
        if comment:
            out.append(f"T {{{comment}}} {x - 20} {y + 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: netlist_to_sch.py NETLIST SCHEMATIC")
    title, name, ports, devices = parse(Path(sys.argv[1]).read_text())
    Path(sys.argv[2]).write_text(write(title, name, ports, devices))
    print(f"netlist_to_sch: {name}: {len(devices)} devices, {len(ports)} ports -> {sys.argv[2]}")


if __name__ == "__main__":
    main()
