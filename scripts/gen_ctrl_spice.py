#!/usr/bin/env python3
"""Types out spice/sram_cal_ctrl_routed.spice, the routed controller as kit standard cells."""
import argparse
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "flow" / "sram_cal_ctrl" / "sram_cal_ctrl_routed.v"
CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SUPPLIES = ("VDD", "VSS")

MODULE = re.compile(r"^\s*module\s+(\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
DECLARATION = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.MULTILINE)
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+|[\w\[\]]+)?\s*\)")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:[ \t]+\S+)*(?:\n\+[^\n]*)*)", re.MULTILINE | re.IGNORECASE)


def kit_pins(text):
    pins = {}
    for name, rest in SUBCKT.findall(text):
        pins[name] = rest.replace("\n+", " ").split()
    return pins


def ports(verilog):
    module = MODULE.search(verilog)
    if not module:
        raise ValueError("no module header in the netlist")
    order = [name.strip() for name in module.group(2).split(",")]
    widths = {}
    for direction, high, low, name in DECLARATION.findall(verilog):
        bits = range(int(low), int(high) + 1) if high else [None]
        widths[name] = (direction, list(bits))
    missing = [name for name in order if name not in widths]
    if missing:
        raise ValueError("ports without a declaration: " + ", ".join(missing))
    return module.group(1), [(name, widths[name][1]) for name in order]


def node(net, port_names):
    # Port bits become name plus index (a3, q15) as in the benches; inner bus bits get an underscore.
    net = net.lstrip("\\").strip()
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if match:
        base, index = match.groups()
        return f"{base}{index}" if base in port_names else f"{base}_{index}"
    if not re.fullmatch(r"\w+", net):
        raise ValueError(f"net {net!r} has no SPICE name")
    return net


def netlist(verilog, cells, source):
    name, port_list = ports(verilog)
    port_names = {port for port, _ in port_list}
    header = []
    for port, bits in port_list:
        header += [port if bit is None else f"{port}{bit}" for bit in bits]

    lines = [
        f"* {name} after routing, as kit standard cells on VDD and VSS",
        f"* Typed out by scripts/gen_ctrl_spice.py from {source}; edit neither.",
        f".subckt {name} " + " ".join(header + list(SUPPLIES)),
    ]
    names = set()
    for cell, instance, body in INSTANCE.findall(verilog):
        if cell not in cells:
            raise ValueError(f"{cell} is not in the kit's standard-cell SPICE")
        instance_name = "x" + re.sub(r"\W", "_", instance.lstrip("\\"))
        if instance_name in names:
            raise ValueError(f"instance name {instance_name} is not unique")
        names.add(instance_name)
        connections = {pin: net for pin, net in CONNECTION.findall(body)}
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif connections.get(pin):
                nodes.append(node(connections[pin], port_names))
            else:
                nodes.append(f"{instance_name}_{pin.lower()}_open")
        unknown = set(connections) - set(cells[cell])
        if unknown:
            raise ValueError(f"{instance} has pins {sorted(unknown)} that {cell} lacks")
        lines.append(f"{instance_name} " + " ".join(nodes) + f" {cell}")
    if not names:
        raise ValueError("the netlist has no kit cell")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="spice/sram_cal_ctrl_routed.spice")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    arguments = parser.parse_args()
    cells = kit_pins((Path(os.environ["PDK_ROOT"]) / CELLS).read_text())
    source = arguments.netlist.resolve()
    label = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    Path(arguments.output).write_text(netlist(source.read_text(), cells, label))


if __name__ == "__main__":
    main()
