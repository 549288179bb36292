"""Write a copy of the core's netlist with a zero-volt source in a terminal of each mirror device.

The copy is the subcircuit dbg_core_probe, with the ports of dbg_core. A source named
v<terminal>_<device> carries the current from the named net into the device's terminal.
"""

import re
import sys
from pathlib import Path

# device, terminal (drain 0, source 2)
PROBES = [
    ("xmpa1", 2), ("xmpa2", 2), ("xmpb1", 2), ("xmpb2", 2), ("xmpo", 2), ("xmps", 2),
    ("xmpi1", 2), ("xmpi2", 2),
    ("xmca1", 0), ("xmca2", 0), ("xmcb1", 0), ("xmcb2", 0), ("xmco", 0), ("xmcs", 0),
    ("xmci1", 0), ("xmci2", 0),
    ("xmn1", 0), ("xmn1", 2), ("xmn2", 2), ("xmnc", 0), ("xmnc", 2),
]
TERMINAL = {0: "d", 2: "s"}
# devices that sit behind another's ammeter: VREF's leak dummy counts with the a copy
BEHIND = {"xmlo": ("VREF", "d_mco")}


def probe(text):
    lines, sources = [], []
    wanted = {}
    for device, terminal in PROBES:
        wanted.setdefault(device, []).append(terminal)
    found = set()
    for line in text.splitlines():
        if line.lower().startswith(".subckt dbg_core "):
            line = re.sub(r"(?i)^\.subckt dbg_core ", ".subckt dbg_core_probe ", line)
        words = line.split()
        device = words[0].lower() if words else ""
        if device in BEHIND:
            net, node = BEHIND[device]
            words[1:4] = [node if word == net else word for word in words[1:4]]
            found.add(device)
            line = " ".join(words)
        if device in wanted:
            for terminal in wanted[device]:
                node = f"{TERMINAL[terminal]}_{device[1:]}"
                sources.append(f"v{node} {words[1 + terminal]} {node} 0")
                words[1 + terminal] = node
            found.add(device)
            line = " ".join(words)
        if line.lower().startswith(".ends") and sources:
            lines.extend(sources)
            sources = []
        lines.append(line)
    missing = sorted((set(wanted) | set(BEHIND)) - found)
    if missing:
        raise SystemExit(f"ammeters.py: no device {', '.join(missing)} in the netlist")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(probe(source.read_text()))
