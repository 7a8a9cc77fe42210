"""Surroundings of pa60 in the command benches, as in the deck benches."""

import re
from pathlib import Path

from .spice import SimulationError

SUPPLY_OHM = 0.1
SUPPLY_HENRY = 1e-9

# Operating-point starts for the bias node, tried in this order. From the default start the
# replica's self-heating gives NaN at ff_hot and at 85 C, and a few mismatch samples need
# another start than 0.9 V.
STARTS = [0.9, 0.88, 0.92, 0.86]


def nodeset(start=0.9):
    nodes = [f"v(xpa.{name})={start:g}" for name in ("rep", "rep_f", "vbias", "xcore.b_a", "xcore.b_b")]
    rises = (["v(xpa.xrep.xq1.t)=10", "v(xpa.xrep.xq2.t)=10"]
             + [f"v(xpa.xcore.xunit_{unit}.xq{index}.t)=16" for unit in "ab" for index in range(1, 5)])
    return ".nodeset " + " ".join(nodes) + "\n+ " + " ".join(rises)


def pins(code, rf_source=None, start=0.9, supply="{vdd}", baseband_ohm=None):
    """pa60 with its supply, reference current, trim pins and 50 ohm ports.

    IREF is sunk by a PTAT source of 10 uA at 27 C beside 1 Mohm and a pin capacitance, and VDD comes
    through a lumped supply impedance. rf_source is an element line driving node src, or None, and
    supply is the supply source's value. baseband_ohm puts a resistor beside pa60 on the VDD pin, and
    pa60's own supply current is then read from source vmacro.
    """
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    lines = [
        f"vsupply supply 0 {supply}",
        f"rsupply supply supply_l {SUPPLY_OHM}",
        f"lsupply supply_l vdd {SUPPLY_HENRY}",
        "biref iref 0 i=10u*(temper+273.15)/300.15",
        "rirefpin iref 0 1meg",
        "cirefpin iref 0 0.5p",
    ]
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit} 0 {level}")
    lines.append("ven en 0 {vdd}")
    supply_pin = "vdd"
    if baseband_ohm is not None:
        lines += [f"rbaseband vdd 0 {baseband_ohm:g}", "vmacro vdd vdd_macro 0"]
        supply_pin = "vdd_macro"
    lines.append(f"xpa rfin rfout {supply_pin} 0 iref en trim4 trim3 trim2 trim1 trim0 pa60")
    lines.append(nodeset(start))
    lines.append("rload rfout 0 50")
    if rf_source:
        lines += [rf_source, "rsource src rfin 50"]
    else:
        lines.append("rsource rfin 0 50")
    return "\n".join(lines)


def subcircuit(netlist_text, name):
    """Element lines of one subcircuit in a netlist, continuation lines joined."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", netlist_text)
    if not match:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    text = re.sub(r"\n\+", " ", match[0])
    return [line.split() for line in text.splitlines()[1:-1] if line.strip() and not line.startswith("*")]


def instances(lines, model):
    """Instance names of one model or subcircuit within a subcircuit's lines."""
    found = []
    for words in lines:
        if not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if names and names[-1].lower() == model.lower():
            found.append(words[0].lower())
    return found


def read(path):
    return Path(path).read_text()
