import argparse
import re
import sys
from pathlib import Path

from sentrode.table import MeasureError


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    return [line.strip() for line in text.splitlines() if line.strip() and line.strip()[0] not in "*"]


def subcircuit(path, name):
    """(ports, body lines) of one subcircuit."""
    body, ports = [], None
    for line in _lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports, body = [word for word in words[2:] if "=" not in word], []
        elif words[0].lower() == ".ends" and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(line)
    raise MeasureError(f"{path}: no complete subcircuit {name}")


def cdl(schematic, name):
    """The schematic as the kit's KLayout LVS deck reads it: MOS as M lines, each isolbox as a D line.
    That deck joins an isolbox's nBuLay to no other layer, so each n-side terminal gets a net of its
    own, and a port left without a device is dropped."""
    ports, body = subcircuit(schematic, name)
    lines, used = [], set()
    for line in body:
        words = line.split()
        model = next((word for word in reversed(words) if "=" not in word), "")
        params = " ".join(word for word in words if "=" in word and not word.lower().startswith("m="))
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        instance = words[0][1:] if words[0][0] in "xX" else words[0]
        device = instance[1:] if instance[0].upper() in "MD" and len(instance) > 1 else instance
        if model in ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"):
            if len(nodes) != 4:
                raise MeasureError(f"{device}: {len(nodes)} nodes for a MOS")
            lines.append(f"M{device} {' '.join(nodes)} {model} {params}")
            used.update(nodes)
        elif model == "isolbox":
            if len(nodes) != 3:
                raise MeasureError(f"{device}: {len(nodes)} nodes for an isolbox")
            lines.append(f"D{device} {nodes[0]} {instance}_NBULAY {nodes[2]} isolbox {params}")
            used.update((nodes[0], nodes[2]))
        else:
            raise MeasureError(f"{device}: {model} is neither a MOS nor an isolbox")
    kept = [port for port in ports if port in used]
    return "\n".join([f".SUBCKT {name} {' '.join(kept)}", *lines, ".ENDS"]) + "\n"


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with its scale letter (2u, 0.38p, 1e-06)."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise MeasureError(f"{text}: not a number")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def merged_fingers(body):
    """MOS fingers in parallel (same gate, body, model and length, drain and source in either order)
    as one device with their widths, junction areas and perimeters summed, as an LVS merge does."""
    groups, order, kept = {}, [], []
    for line in body:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or nodes[-1] not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = nodes
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        key = (frozenset((drain, source)), gate, bulk, model, f"{number(params['l']):.6g}" if "l" in params else None)
        if key not in groups:
            groups[key] = {"name": words[0], "nodes": (drain, gate, source, bulk, model), "sums": {}, "fingers": 0}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        swapped = drain != group["nodes"][0]
        for item in ("w", "as", "ad", "ps", "pd"):
            source_item = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(item, item) if swapped else item
            if source_item in params:
                group["sums"][item] = group["sums"].get(item, 0.0) + number(params[source_item])
    for key in order:
        group = groups[key]
        sizes = " ".join(f"{item}={value:.6g}" for item, value in group["sums"].items())
        kept.append(f"{group['name']} {' '.join(group['nodes'])} {sizes} l={key[4]} ng={group['fingers']}")
    return kept


def extracted(pex, schematic, name, tool="klayout-pex"):
    """An extracted netlist with the schematic's port order and parallel fingers merged;
    every net that only capacitors touch is refused."""
    ports, _ = subcircuit(schematic, name)
    found, body = subcircuit(pex, name)
    body = merged_fingers(body)
    if {port.upper() for port in found} != {port.upper() for port in ports}:
        raise MeasureError(f"{pex}: ports {' '.join(found)} against the schematic's {' '.join(ports)}")
    conducting, capacitive = set(), set()
    for line in body:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "cC":
            capacitive.update(nodes[:2])
        else:
            conducting.update(nodes[:-1])
    floating = capacitive - conducting - {"0"}
    if floating:
        raise MeasureError(f"{pex}: nets joined only through capacitors: {' '.join(sorted(floating))}")
    if not any(line[0] in "cC" for line in body):
        raise MeasureError(f"{pex}: no capacitance extracted")
    order = {port.upper(): port for port in found}
    header = f".subckt {name} {' '.join(order[port.upper()] for port in ports)}"
    return "\n".join([f"* {tool} extraction of {name}, fingers merged, ports in the schematic's order", header, *body, ".ends"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="netlists of a drawn cell for the kit's LVS deck and for simulation")
    parser.add_argument("kind", choices=("cdl", "extracted", "merged"))
    parser.add_argument("schematic")
    parser.add_argument("cell")
    parser.add_argument("pex", nargs="?", help="klayout-pex's netlist for kind extracted, Magic's for kind merged")
    args = parser.parse_args(argv)
    try:
        if args.kind == "cdl":
            sys.stdout.write(cdl(args.schematic, args.cell))
        else:
            if not args.pex:
                raise MeasureError("no extracted netlist given")
            tool = "klayout-pex" if args.kind == "extracted" else "Magic"
            sys.stdout.write(extracted(args.pex, args.schematic, args.cell, tool))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
