import argparse
import re
import sys
from pathlib import Path

import numpy as np

from sentrode import rawfile, windows
from sentrode.table import MeasureError, report

HV_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


def cards(path, seen=()):
    """Netlist lines with continuations joined and comments dropped; project includes are read in."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] == "*":
            continue
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if include:
            other = path.parent / include[1]
            if other.is_file() and other not in seen and "/libs.tech/" not in str(other):
                yield from cards(other, (*seen, path))
            continue
        yield line


def subcircuits(lines):
    """{name: (ports, body lines)} and the top-level lines."""
    found, top, current = {}, [], None
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif first == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
        else:
            top.append(line)
    return found, top


def _instance(line):
    words = [word for word in line.split() if "=" not in word]
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def hv_devices(netlist, instance):
    """(device path, drain, gate, source) for every HV MOS under one top-level instance, in ngspice's node names."""
    found, top = subcircuits(cards(netlist))
    start = [line for line in top if line.split()[0].lower() == instance.lower()]
    if not start:
        raise MeasureError(f"{netlist}: no instance {instance}")
    devices = []

    def net(node, prefix, mapping):
        # a wire piece of a resistance extraction (NET__label...) is read at its net, a few mV away
        node = node.split("__")[0] if "__" in node else node
        return mapping.get(node, node if node in ("0", "gnd") else f"{prefix}{node}")

    def walk(line, prefix, mapping):
        name, nodes, model = _instance(line)
        nodes = [net(node, prefix, mapping) for node in nodes]
        if model in HV_DEVICES:
            devices.append((prefix + name, *nodes[:3]))
            return
        if model not in found:
            return
        ports, body = found[model]
        if len(ports) != len(nodes):
            raise MeasureError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
        inner = dict(zip(ports, nodes))
        for child in body:
            if child[0] in "xX":
                walk(child, f"{prefix}{name}.", inner)

    _, nodes, model = _instance(start[0])
    if model not in found:
        raise MeasureError(f"{netlist}: no subcircuit {model}")
    walk(start[0], "", {})
    if not devices:
        raise MeasureError(f"{netlist}: no HV device under {instance}")
    return devices


def worst(devices, vectors, supply=None):
    """Largest |V_GS| and |V_DS| over time and devices, with the device of each, and with a supply node
    how far any of them, or any terminal node, goes beyond the supply or ground at the same instant."""
    def voltage(node):
        if node in ("0", "gnd"):
            return 0.0
        for name in (node, f"v({node})"):
            if name in vectors:
                return vectors[name]
        raise MeasureError(f"no waveform of node {node}")

    result = {"vgs": (-1.0, ""), "vds": (-1.0, "")}
    for name, drain, gate, source in devices:
        for key, node in (("vgs", gate), ("vds", drain)):
            value = float(np.max(np.abs(voltage(node) - voltage(source))))
            if value > result[key][0]:
                result[key] = (value, name)
    if supply is None:
        return result

    rail = voltage(supply)
    if np.ndim(rail) == 0:
        raise MeasureError(f"the supply {supply} is not a waveform")
    result["beyond_supply"] = (0.0, "")
    for name, drain, gate, source in devices:
        for node in (gate, drain):
            value = float(np.max(np.abs(voltage(node) - voltage(source)) - rail))
            if value > result["beyond_supply"][0]:
                result["beyond_supply"] = (value, name)
    result["beyond_rails"] = (0.0, "")
    for node in dict.fromkeys(node for device in devices for node in device[1:]):
        level = voltage(node) * np.ones_like(rail)
        value = float(max(np.max(level - rail), np.max(-level)))
        if value > result["beyond_rails"][0]:
            result["beyond_rails"] = (value, node)
    return result


def saves(devices, extra=()):
    """.save cards for the terminals of the devices, so that a bench stores no more than it measures."""
    nodes = dict.fromkeys(node for device in devices for node in device[1:] if node not in ("0", "gnd"))
    return [f".save {item}" for item in extra] + [f".save v({node})" for node in nodes]


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest |V_GS| and |V_DS| of the HV devices in a transient")
    parser.add_argument("netlist", help="the deck that was simulated")
    parser.add_argument("raw", nargs="?", help="ngspice raw file with the node voltages")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--supply", default="vddh", help="node of the HV supply, against which the excess is taken")
    parser.add_argument("--window", nargs=3, action="append", default=[], metavar=("NAME", "START", "STOP"),
                        help="take the figures over this span alone, in us, and print them under NAME_")
    parser.add_argument("--saves", nargs="*", metavar="VECTOR", help="print .save cards for the HV terminals and these vectors instead")
    args = parser.parse_args(argv)
    try:
        if args.saves is not None:
            print("\n".join(saves(hv_devices(args.netlist, args.instance), args.saves)))
            return 0
        if not args.raw:
            raise MeasureError("no raw file given")
        spans = windows.parse(args.window)
        devices = hv_devices(args.netlist, args.instance)
        vectors = rawfile.read(args.raw)
        for name, start, stop in spans or [("", None, None)]:
            found = worst(devices, windows.cut(vectors, start, stop) if name else vectors, args.supply.lower())
            prefix = f"{name}_" if name else ""
            report({f"{prefix}hv_vgs_max": found["vgs"][0], f"{prefix}hv_vds_max": found["vds"][0],
                    f"{prefix}hv_excess_v": found["beyond_supply"][0], f"{prefix}rail_excess_v": found["beyond_rails"][0]})
            where = f"{name}: " if name else ""
            print(f"{where}largest V_GS in {found['vgs'][1]}, largest V_DS in {found['vds'][1]}")
            print(f"{where}largest excess over the supply in {found['beyond_supply'][1] or 'no device'}, "
                  f"beyond the rails at {found['beyond_rails'][1] or 'no node'}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
