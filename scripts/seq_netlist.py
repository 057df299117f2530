#!/usr/bin/env python3
"""Sequencer SPICE netlist from Yosys JSON.

Each cell's pins follow the kit's own .subckt line (ending in VDD VSS),
because Yosys's write_spice orders them alphabetically and drops supplies.
"""

import argparse
import json
import os
import re
import sys
from collections import Counter
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")
TIE_CELLS = {"1": ("sg13g2_tiehi", "L_HI"), "0": ("sg13g2_tielo", "L_LO")}
ALIAS_BUFFER = ("sg13g2_buf_1", "A", "X")


class NetlistError(Exception):
    """A design that cannot be written as kit cells."""


def log(message):
    print(f"seq_netlist: {message}", flush=True)


def read_kit_pins(path):
    """Return {cell: [pins...]} from the kit's .subckt lines."""
    pins = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the kit netlist: {error}") from error
    for number, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue

        # join continuation lines
        words = line.split()
        for follow in lines[number + 1:]:
            if not follow.startswith("+"):
                break
            words += follow[1:].split()

        cell, ports = words[1], [w for w in words[2:] if "=" not in w]
        if tuple(ports[-2:]) != SUPPLIES:
            raise NetlistError(f"kit cell {cell} does not end in VDD VSS")
        pins[cell] = ports
    if not pins:
        raise NetlistError(f"no .subckt in {path}")
    return pins


def plain_name(name):
    """Turn a Yosys net name into a SPICE node name."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.strip("_") or "net"


class Netlist:
    """Net naming and instances of one module."""

    def __init__(self, module, kit_pins):
        self.module = module
        self.kit_pins = kit_pins
        self.taken = {s.lower() for s in SUPPLIES}
        self.bit_names = {}
        self.instances = []
        self.ties = {}
        self.port_nodes = []
        self.hidden_count = 0
        self.buffered = []

    def claim(self, wanted):
        """Reserve a node name, unique without regard to case."""
        name, index = wanted, 1
        while name.lower() in self.taken:
            name = f"{wanted}_{index}"
            index += 1
        self.taken.add(name.lower())
        return name

    def add_instance(self, cell, nodes):
        self.instances.append((cell, nodes))

    def tie(self, value):
        """Node of a tie cell for a constant bit, one cell per value."""
        if value not in TIE_CELLS:
            raise NetlistError(f"undefined constant bit '{value}'")
        if value not in self.ties:
            cell, pin = TIE_CELLS[value]
            if cell not in self.kit_pins:
                raise NetlistError(f"kit has no tie cell {cell}")
            node = self.claim(f"tie_{'hi' if value == '1' else 'lo'}")
            self.ties[value] = node
            self.add_instance(cell, {pin: node})
        return self.ties[value]

    def node(self, bit):
        if isinstance(bit, str):
            return self.tie(bit)
        if bit not in self.bit_names:
            self.hidden_count += 1
            self.bit_names[bit] = self.claim(f"n{bit}")
        return self.bit_names[bit]

    def name_ports(self):
        """Name port bits, buffering bits that an earlier port holds."""
        for port, info in self.module["ports"].items():
            direction = info["direction"]
            bits = info["bits"]
            for index, bit in enumerate(bits):
                wanted = plain_name(port) if len(bits) == 1 else f"{plain_name(port)}_{index}"
                node = self.claim(wanted)
                self.port_nodes.append(node)

                if isinstance(bit, str) or bit in self.bit_names:
                    # Drive an aliased or constant output through a buffer,
                    # because one node cannot be two ports.
                    if direction != "output":
                        raise NetlistError(f"input port bit {node} is aliased or constant")
                    cell, pin_in, pin_out = ALIAS_BUFFER
                    self.add_instance(cell, {pin_in: self.node(bit), pin_out: node})
                    self.buffered.append(node)
                else:
                    self.bit_names[bit] = node

    def name_public_nets(self):
        """Keep readable names for the module's own nets."""
        for name, info in self.module["netnames"].items():
            if info.get("hide_name"):
                continue
            bits = info["bits"]
            for index, bit in enumerate(bits):
                if isinstance(bit, str) or bit in self.bit_names:
                    continue
                wanted = plain_name(name) if len(bits) == 1 else f"{plain_name(name)}_{index}"
                self.bit_names[bit] = self.claim(wanted)

    def map_cells(self):
        for name, cell in self.module["cells"].items():
            kind = cell["type"]
            if kind not in self.kit_pins:
                raise NetlistError(f"cell {name} is {kind}, not a kit cell")
            pins = self.kit_pins[kind][:-2]
            nodes = {}
            for pin, bits in cell["connections"].items():
                if pin not in pins:
                    raise NetlistError(f"cell {name} ({kind}) has no pin {pin} in the kit")
                if len(bits) != 1:
                    raise NetlistError(f"cell {name} ({kind}) pin {pin} is {len(bits)} bits wide")
                nodes[pin] = self.node(bits[0])
            self.add_instance(kind, nodes)

    def lines(self, top, source):
        out = [
            f"* {top}: kit standard cells",
            f"* Written by scripts/seq_netlist.py from {source}; do not edit.",
            "",
            f".subckt {top} {' '.join(self.port_nodes + list(SUPPLIES))}",
        ]
        for number, (kind, nodes) in enumerate(self.instances, start=1):
            row = []
            for pin in self.kit_pins[kind][:-2]:
                if pin not in nodes:
                    # leave unused outputs on their own node
                    nodes[pin] = self.claim(f"open_{number}_{pin.lower()}")
                row.append(nodes[pin])
            out.append(f"X{number} {' '.join(row + list(SUPPLIES))} {kind}")
        out += [f".ends {top}", ""]
        return out


def pick_top(design, wanted):
    modules = design.get("modules", {})
    if wanted:
        if wanted not in modules:
            raise NetlistError(f"no module {wanted} in the JSON")
        return wanted
    # Yosys writes the top attribute as a binary string
    tops = [n for n, m in modules.items() if str(m.get("attributes", {}).get("top", "")).strip("0")]
    if len(modules) == 1:
        return next(iter(modules))
    if len(tops) == 1:
        return tops[0]
    raise NetlistError(f"cannot choose a top among {', '.join(modules) or 'no modules'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a kit-cell SPICE netlist from Yosys JSON.")
    parser.add_argument("design", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE netlist to write")
    parser.add_argument("--top", help="module to write (default: the only or the top one)")
    parser.add_argument("--kit-spice", help="kit standard-cell SPICE (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        kit_spice = args.kit_spice
        if not kit_spice:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set")
            kit_spice = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)

        log(f"reading kit pins from {kit_spice}")
        kit_pins = read_kit_pins(kit_spice)

        log(f"reading {args.design}")
        try:
            design = json.loads(Path(args.design).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise NetlistError(f"cannot read {args.design}: {error}") from error

        top = pick_top(design, args.top)
        module = design["modules"][top]
        if any(c["type"].startswith("$") for c in module["cells"].values()):
            raise NetlistError("the design still holds unmapped Yosys cells")

        netlist = Netlist(module, kit_pins)
        netlist.name_ports()
        netlist.name_public_nets()
        netlist.map_cells()

        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text("\n".join(netlist.lines(top, args.design)))
    except NetlistError as error:
        print(f"seq_netlist: error: {error}", file=sys.stderr)
        return 1

    counts = Counter(kind for kind, _ in netlist.instances)
    log(f"wrote {args.output}: .subckt {top} {' '.join(netlist.port_nodes + list(SUPPLIES))}")
    log(f"{len(netlist.instances)} cells, {len(netlist.taken) - 2} nodes ({netlist.hidden_count} renamed hidden nets)")
    for kind, count in sorted(counts.items()):
        log(f"  {count:3d} {kind}")
    if netlist.ties:
        log(f"constants tied by {', '.join(TIE_CELLS[v][0] for v in sorted(netlist.ties))}")
    if netlist.buffered:
        log(f"buffered aliased ports: {', '.join(netlist.buffered)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
