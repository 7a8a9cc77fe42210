"""Merges the parallel MOS fingers of an extracted netlist into one device each.

Usage: merge_fingers.py EXTRACTED SCHEMATIC OUT

Magic extracts every gate finger as a device of its own, so a drawn DAC holds
over 2,000 PSP instances where its schematic has about 20, and a transient of
the whole macro slows tenfold. Fingers that share gate, bulk, model, length and
the same pair of source/drain nets become one device with the summed width, ng
fingers and the summed junction areas of each net. Fingers with every terminal
on one net (tied-off dummies) carry no current and are dropped. Wire
capacitances pass through unchanged. A merged device that stands alone on
its nets, gate length and model in the schematic too takes the schematic's
name, so that a bench can probe it in either view. Bipolar devices are not
merged, but those that share all their nets, as the replica's two npn13G2 do,
cannot be told apart by the LVS match, so they take the schematic's names in
order where both netlists hold the same number of them.
"""
import re
import sys
from collections import Counter, OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
BIPOLAR_MODELS = ("npn13g2", "npn13g2l", "npn13g2v")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * UNIT[match.group(2)]


def parse_device(line):
    fields = line.split()
    models = [index for index, field in enumerate(fields) if field in MOS_MODELS]
    if len(models) != 1 or models[0] != 5:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"parameter without a value: {line}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"device without {key}: {line}")
    drain, gate, source, bulk = fields[1:5]
    return dict(name=fields[0], drain=drain, gate=gate, source=source, bulk=bulk, model=fields[5],
                params=params)


def key_of(device):
    pair = tuple(sorted((device["drain"], device["source"])))
    return (device["model"], device["gate"], device["bulk"], pair, round(number(device["params"]["l"]) * 1e9))


def schematic_names(lines):
    """{device key: (name, drain, source)} of the schematic's MOS devices that are alone on their key."""
    found = {}
    for line in lines:
        if line.startswith(("X", "x")):
            device = parse_device(line)
            if device is not None:
                found.setdefault(key_of(device), []).append((device["name"], device["drain"], device["source"]))
    return {key: names[0] for key, names in found.items() if len(names) == 1}


def merge(lines, names=None):
    """Returns the netlist's lines with parallel fingers merged, and the device counts before and after."""
    groups = OrderedDict()
    output = []
    before = 0
    for line in lines:
        if not line.startswith(("X", "x", "M", "m")):
            output.append(line)
            continue
        device = parse_device(line)
        if device is None:
            output.append(line)
            continue
        before += 1
        nets = {device["drain"], device["gate"], device["source"], device["bulk"]}
        if len(nets) == 1:
            continue
        width = number(device["params"]["w"])
        key = key_of(device) + (f"{width:.4e}",)
        if key not in groups:
            groups[key] = dict(first=device, count=0, width=0.0, area={}, perimeter={})
            output.append(key)
        group = groups[key]
        fingers = int(number(device["params"].get("ng", "1")))
        group["count"] += fingers
        group["width"] += width
        for net, area, perimeter in ((device["drain"], "ad", "pd"), (device["source"], "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(device["params"].get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(device["params"].get(perimeter, "0"))
    names = names or {}
    # a schematic name only where one merged device stands on its key
    shared = Counter(key[:-1] for key in groups)
    merged = []
    for entry in output:
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        group = groups[entry]
        first = group["first"]
        name, drain, source = first["name"], first["drain"], first["source"]
        if shared[entry[:-1]] == 1 and entry[:-1] in names:
            name, drain, source = names[entry[:-1]]
        if drain == source:
            area_d = area_s = group["area"][drain] / 2
            perimeter_d = perimeter_s = group["perimeter"][drain] / 2
        else:
            area_d, area_s = group["area"][drain], group["area"][source]
            perimeter_d, perimeter_s = group["perimeter"][drain], group["perimeter"][source]
        merged.append(f"{name} {drain} {first['gate']} {source} {first['bulk']} {first['model']} "
                      f"w={group['width']:.6g} l={first['params']['l']} ng={group['count']} "
                      f"ad={area_d:.6g} as={area_s:.6g} pd={perimeter_d:.6g} ps={perimeter_s:.6g}")
    return merged, before, len(groups)


def bipolar_key(line):
    """(model, nets, parameters) of an npn instance line, or None."""
    fields = line.split()
    if not line.startswith(("X", "x")) or len(fields) < 6 or fields[5].lower() not in BIPOLAR_MODELS:
        return None
    params = tuple(sorted(field.lower() for field in fields[6:]))
    return (fields[5].lower(), tuple(fields[1:5]), params)


def name_bipolars(lines, schematic):
    """Returns the lines with the npn devices named as in the schematic, and how many were named."""
    names = {}
    for line in schematic:
        key = bipolar_key(line)
        if key is not None:
            names.setdefault(key, []).append(line.split()[0])
    drawn = Counter(key for key in map(bipolar_key, lines) if key is not None)
    taken = Counter()
    output = []
    for line in lines:
        key = bipolar_key(line)
        if key is not None and drawn[key] == len(names.get(key, [])):
            line = " ".join([names[key][taken[key]]] + line.split()[1:])
            taken[key] += 1
        output.append(line)
    return output, sum(taken.values())


def main(source, schematic, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} holds no subcircuit")
    schematic_lines = Path(schematic).read_text().splitlines()
    merged, before, after = merge(lines, schematic_names(schematic_lines))
    merged, bipolars = name_bipolars(merged, schematic_lines)
    Path(target).write_text(f"* generated by layout/merge_fingers.py from {source}\n" + "\n".join(merged) + "\n")
    print(f"{source}: {before} MOS fingers merged into {after} devices, {bipolars} npn devices named")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
