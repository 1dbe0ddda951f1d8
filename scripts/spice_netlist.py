#!/usr/bin/env python3

import argparse
import json
import os
import re
import sys

KIT_PREFIX = "sky130_fd_sc_hd__"
POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class NetlistError(Exception):
    pass


def default_kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def read_kit(path):
    """Pin order of every .subckt in a SPICE file, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read kit netlist {path}: {error.strerror}")
    text = re.sub(r"\n\+\s*", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in kit netlist {path}")
    return pins


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    if not name:
        raise NetlistError(f"name {text!r} leaves nothing usable in SPICE")
    return name


def load_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path} holds no Yosys modules")
    if top is None:
        tops = [name for name, module in modules.items()
                if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
        if len(tops) != 1:
            raise NetlistError(f"{path} has {len(tops)} top modules, name one with --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"module {top} is not in {path}")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no {key}")
    return top, module


class Netlister:
    def __init__(self, module, kit_pins, power, ground, renames):
        self.module = module
        self.kit_pins = kit_pins
        self.power = power
        self.ground = ground
        self.renames = dict(renames)
        self.names = {}          # bit number to net name
        self.taken = {power.lower(): power, ground.lower(): ground}

    def claim(self, name, what):
        key = name.lower()          # ngspice folds case
        if key in self.taken:
            raise NetlistError(f"{what} {name} clashes with net {self.taken[key]}")
        self.taken[key] = name

    def port_names(self):
        ports = []
        for port, info in self.module["ports"].items():
            bits = info.get("bits")
            direction = info.get("direction")
            if direction not in ("input", "output"):
                raise NetlistError(f"port {port} has direction {direction!r}")
            if not isinstance(bits, list) or not bits:
                raise NetlistError(f"port {port} has no bits")
            base = self.renames.pop(port, spice_name(port).upper())
            for index, bit in enumerate(bits):
                name = base if len(bits) == 1 else f"{base}_{index}"
                if not isinstance(bit, int):
                    raise NetlistError(f"port {port} bit {index} is the constant {bit!r}, which cannot be tied in a subcircuit")
                if bit in self.names:
                    raise NetlistError(f"ports {self.names[bit]} and {name} are one net, which needs a buffer cell")
                self.claim(name, "port")
                self.names[bit] = name
                ports.append((name, direction, bit))
        if self.renames:
            raise NetlistError(f"renamed ports not in the module: {', '.join(sorted(self.renames))}")
        return ports

    def net_name(self, bit):
        if bit in self.names:
            return self.names[bit]
        candidates = []
        for net, info in self.module["netnames"].items():
            bits = info.get("bits", [])
            if bit in bits and not info.get("hide_name"):
                index = bits.index(bit)
                candidates.append(spice_name(net) if len(bits) == 1 else f"{spice_name(net)}_{index}")
        name = None
        for candidate in sorted(candidates):
            if candidate.lower() not in self.taken:
                name = candidate
                break
        if name is None:
            name = f"net{bit}"
        self.claim(name, "net")
        self.names[bit] = name
        return name

    def write(self, top, subckt):
        ports = self.port_names()
        drivers = {}
        loads = {}
        for name, direction, bit in ports:
            (drivers if direction == "input" else loads).setdefault(bit, []).append(f"port {name}")

        lines = []
        instances = set()
        counts = {}
        for cell_name, cell in self.module["cells"].items():
            kind = cell.get("type", "")
            if not kind.startswith(KIT_PREFIX) or kind not in self.kit_pins:
                raise NetlistError(f"cell {cell_name} is of type {kind!r}, which is not a kit cell")
            connections = cell.get("connections", {})
            directions = cell.get("port_directions", {})
            order = self.kit_pins[kind]
            signal_pins = [pin for pin in order if pin not in POWER_PINS + GROUND_PINS]
            for pin in connections:
                if pin not in signal_pins:
                    raise NetlistError(f"cell {cell_name} ({kind}) has no signal pin {pin}")

            if cell.get("hide_name", 0) or cell_name.startswith("$"):
                short = kind[len(KIT_PREFIX):]
                counts[short] = counts.get(short, 0) + 1
                instance = f"X{short}_{counts[short]}"
            else:
                instance = "X" + spice_name(cell_name)
            if instance.lower() in instances:
                raise NetlistError(f"instance name {instance} is used twice")
            instances.add(instance.lower())

            nodes = []
            for pin in order:
                if pin in POWER_PINS:
                    nodes.append(self.power)
                    continue
                if pin in GROUND_PINS:
                    nodes.append(self.ground)
                    continue
                if pin not in connections:
                    raise NetlistError(f"cell {cell_name} ({kind}) misses pin {pin}")
                bits = connections[pin]
                if not isinstance(bits, list) or len(bits) != 1:
                    raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} has {bits!r}, not one bit")
                bit = bits[0]
                direction = directions.get(pin)
                if direction not in ("input", "output"):
                    raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} has direction {direction!r}")
                if isinstance(bit, int):
                    nodes.append(self.net_name(bit))
                    (drivers if direction == "output" else loads).setdefault(bit, []).append(f"{instance}.{pin}")
                elif bit in ("0", "1") and direction == "input":
                    nodes.append(self.power if bit == "1" else self.ground)
                else:
                    raise NetlistError(f"cell {cell_name} ({kind}) {direction} {pin} is the constant {bit!r}, which cannot be tied")
            lines.append(" ".join([instance] + nodes + [kind]))

        for bit, users in sorted(loads.items()):
            if bit not in drivers:
                raise NetlistError(f"net {self.names[bit]} is undriven, read by {', '.join(users)}")
        for bit, sources in sorted(drivers.items()):
            if len(sources) > 1:
                raise NetlistError(f"net {self.names[bit]} has drivers {', '.join(sources)}")

        header = " ".join([".subckt", subckt] + [name for name, _, _ in ports] + [self.power, self.ground])
        text = [f"* {top} mapped to sky130_fd_sc_hd", header] + lines + [".ends"]
        return "\n".join(text + [""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist on sky130_fd_sc_hd as a SPICE subcircuit.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--kit", default=default_kit_spice(), help="kit SPICE netlist with the cells' .subckt lines")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--name", help="subcircuit name (default: the module's)")
    parser.add_argument("--power", default="VDDV", help="net for VPWR and VPB")
    parser.add_argument("--ground", default="VSS", help="net for VGND and VNB")
    parser.add_argument("--port", action="append", default=[], metavar="RTL=SPICE",
                        help="SPICE name of a port (default: the RTL name in capitals)")
    args = parser.parse_args(argv)

    try:
        if not args.kit:
            raise NetlistError("no kit netlist: set PDK_ROOT or give --kit")
        renames = []
        for item in args.port:
            if item.count("=") != 1 or not all(item.split("=")):
                raise NetlistError(f"--port {item!r} is not RTL=SPICE")
            renames.append(tuple(item.split("=")))
        kit_pins = read_kit(args.kit)
        top, module = load_module(args.json, args.top)
        netlister = Netlister(module, kit_pins, args.power, args.ground, renames)
        text = netlister.write(top, args.name or top)
    except NetlistError as error:
        print(f"spice_netlist: error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
