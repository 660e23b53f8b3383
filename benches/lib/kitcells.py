#!/usr/bin/env python3
"""Copy kit standard cells out of the ASAP7 netlists for ngspice.

The kit names its FinFETs M..., which ngspice gives to its own MOSFETs, so
each device is renamed N... to reach the OSDI BSIM-CMG model, and its w= is
dropped because the model sizes by nfin. The default is the schematic (CDL)
view, which keeps the code drivers of a long transient cheap; --extracted
takes the cells with their parasitics. Both views keep the port order of
the extracted netlist (VSS VDD A Y for an inverter), so a deck serves either.
"""

import argparse
import os
import re
import sys
from pathlib import Path

NETLISTS = {"schematic": "asap7/netlist/asap7sc7p5t_28_{vt}.cdl",
            "extracted": "asap7/netlist/asap7sc7p5t_28_{vt}.sp"}


def split_subcircuits(text):
    blocks = {}
    name = None
    lines = []
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith(".subckt"):
            name = line.split()[1]
            lines = [line]
        elif name is not None:
            lines.append(line)
            if lower.startswith(".ends"):
                blocks[name] = lines
                name = None
    return blocks


def extract(cells, vt="R", view="schematic"):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk / NETLISTS[view].format(vt=vt)
    blocks = split_subcircuits(path.read_text())
    ports = split_subcircuits((pdk / NETLISTS["extracted"].format(vt=vt)).read_text())
    out = []
    for cell in cells:
        if cell not in blocks or cell not in ports:
            raise SystemExit(f"kitcells.py: {cell} is not in {path}")
        wanted = [cell] + [n for n in blocks if n.startswith(f"PM_{cell}%")]
        for name in wanted:
            body = blocks[name]
            if name == cell:
                body = [ports[cell][0]] + body[1:]
            for line in body:
                if line.startswith("*") or not line.strip():
                    continue
                line = re.sub(r"^M(\S+)", r"NM\1", line).split("$")[0].rstrip()
                if line.startswith("NM"):
                    line = re.sub(r"\s[Ww]=\S+", "", line)
                if line != "+":
                    out.append(line)
            out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--vt", default="R", choices=["R", "L", "SL"])
    parser.add_argument("--extracted", action="store_true")
    args = parser.parse_args()
    sys.stdout.write(extract(args.cells, args.vt, "extracted" if args.extracted else "schematic"))


if __name__ == "__main__":
    main()
