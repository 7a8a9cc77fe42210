"""MIM area of the macro, read from its netlists through the hierarchy."""

import re
import sys
from pathlib import Path

MIM_MODELS = ("cap_cmim", "cap_rfcmim")
MIM_FF_PER_UM2 = 1.5


class NetlistError(ValueError):
    pass


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def subcircuits(text):
    """Element lines of every subcircuit, by name, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        lines = [line.split() for line in match[2].splitlines() if line.strip() and line[0] not in "*."]
        found[match[1].lower()] = lines
    return found


def devices(cells, top):
    """Every MIM device under top, as (path, model, width in um, length in um)."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    result = []

    def walk(name, path, depth):
        if depth > 20:
            raise NetlistError(f"the hierarchy under {top} does not end")
        for words in cells[name]:
            if not words[0].lower().startswith("x"):
                continue
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1].lower()
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            copies = int(_number(params.get("m", "1")))
            if model in MIM_MODELS:
                width, length = _number(params["w"]) * 1e6, _number(params["l"]) * 1e6
                result.extend([(f"{path}.{words[0].lower()}", model, width, length)] * copies)
            elif model in cells:
                if copies != 1:
                    raise NetlistError(f"{words[0]} repeats a subcircuit with m={copies}")
                walk(model, f"{path}.{words[0].lower()}", depth + 1)

    walk(top, top, 0)
    return result


def report(paths, top="pa60"):
    cells = {}
    for path in paths:
        cells.update(subcircuits(Path(path).read_text()))
    found = devices(cells, top)
    area = sum(width * length for _, _, width, length in found)
    largest = max(found, key=lambda device: device[2] * device[3])
    return area, largest, len(found)


def main(paths):
    area, largest, count = report(paths)
    path, model, width, length = largest
    print(f"mim_devices = {count}")
    print(f"mim_area_um2 = {area:.0f}")
    print(f"mim_largest_pf = {width * length * MIM_FF_PER_UM2 * 1e-3:.3f}  ({path}, {model} {width:g} x {length:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
