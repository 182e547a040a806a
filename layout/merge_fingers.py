"""Merge the fingers of each drawn transistor in an extracted netlist into one device.

Magic extracts every finger of a multi-finger device as a device of its own, so the drawn first
biquad has about 390 transistors where its schematic has about 150, and each simulation of it
spends two to three times as long evaluating models.  Fingers in parallel (same gate, bulk, model
and length, and the same pair of source and drain nets in either order) are written here as one
device with nf fingers, the total width and the summed junction areas and perimeters, which is how
the schematic writes it, so that the kit's mismatch model draws one value for the whole device
from its whole area.  Every other line, the parasitic capacitors included, is copied unchanged.

usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import sys
from collections import OrderedDict

FET = "fet_"  # every sky130_fd_pr MOS model name holds it
SCALE = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
         ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


def spice_number(text):
    """A SPICE number with its scale suffix (3.03404k, 2.5u, 1meg)."""
    lower = text.lower()
    for suffix, scale in SCALE:
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scale
    return float(lower)


def parse_device(line):
    """Split an X line of a transistor into its nets, model and parameters."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or FET not in fields[5]:
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError("unparsed parameter %r in: %s" % (field, line))
        key, value = field.split("=", 1)
        params[key.lower()] = spice_number(value)
    for key in ("w", "l"):
        if key not in params:
            raise ValueError("no %s in: %s" % (key, line))
    drain, gate, source, bulk, model = fields[1:6]
    return {"name": fields[0], "d": drain, "g": gate, "s": source, "b": bulk,
            "model": model, "p": params}


def merge(lines):
    """Return the lines with parallel fingers of one device written as one device."""
    out = []
    groups = OrderedDict()  # key -> list of devices, kept at the place of the first finger
    slots = {}
    for line in lines:
        if line.lower().startswith(".ends"):
            out.extend(flush(groups, slots, out))
            groups.clear()
            slots.clear()
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        nets = tuple(sorted((device["d"], device["s"])))
        key = (nets, device["g"], device["b"], device["model"], device["p"]["l"])
        if key not in groups:
            groups[key] = []
            slots[key] = len(out)
            out.append(None)
        groups[key].append(device)
    if groups:
        raise ValueError("transistors after the last .ends")
    return out


def flush(groups, slots, out):
    """Fill each group's slot with its merged device; returns nothing to append."""
    for key, devices in groups.items():
        (net_a, net_b), gate, bulk, model, length = key
        width = sum(d["p"]["w"] for d in devices)
        fingers = sum(int(d["p"].get("nf", 1)) for d in devices)
        area = {net_a: 0.0, net_b: 0.0}
        perimeter = {net_a: 0.0, net_b: 0.0}
        for d in devices:
            if net_a == net_b:
                area[net_a] += d["p"].get("ad", 0.0) + d["p"].get("as", 0.0)
                perimeter[net_a] += d["p"].get("pd", 0.0) + d["p"].get("ps", 0.0)
                continue
            area[d["d"]] += d["p"].get("ad", 0.0)
            area[d["s"]] += d["p"].get("as", 0.0)
            perimeter[d["d"]] += d["p"].get("pd", 0.0)
            perimeter[d["s"]] += d["p"].get("ps", 0.0)
        first = devices[0]
        drain, source = first["d"], first["s"]
        if net_a == net_b:
            ad, pd, as_, ps = area[net_a], perimeter[net_a], 0.0, 0.0
        else:
            ad, pd, as_, ps = area[drain], perimeter[drain], area[source], perimeter[source]
        out[slots[key]] = ("%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=%d"
                           % (first["name"], drain, gate, source, bulk, model,
                              ad, pd, as_, ps, width, length, fingers))
    return []


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit("no .subckt in %s" % argv[1])
    merged = merge(lines)
    header = ("* written by layout/merge_fingers.py from %s: the fingers of each transistor merged "
              "into one device; generated, do not edit" % argv[1])
    with open(argv[2], "w") as handle:
        handle.write("\n".join([header] + merged) + "\n")
    before = sum(1 for line in lines if parse_device(line))
    after = sum(1 for line in merged if parse_device(line))
    print("%s: %d transistors in %d devices" % (argv[2], before, after))


if __name__ == "__main__":
    main(sys.argv)
