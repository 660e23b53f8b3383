#!/usr/bin/env python3
"""Write an ngspice header for one corner of signoff/pll.limits.toml, for runs outside signoff."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "pll.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corner(name):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"corner.py: no corner {name!r} in {LIMITS}")


def header(name, temp=None, wire_scale=None, vdd=None, res_scale=None, cap_scale=None):
    entry = corner(name)
    params = dict(entry["params"])
    if wire_scale is not None:
        params["wire_scale"] = wire_scale
    if res_scale is not None:
        params["res_scale"] = res_scale
    if cap_scale is not None:
        params["cap_scale"] = cap_scale
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"* {name} outside signoff",
        f".include {pdk}/asap7/models/ngspice/{MODELS[entry['process']]}",
        f".temp {entry['temp'] if temp is None else temp}",
        f".param vdd={entry['vdd'] if vdd is None else vdd}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(MODELS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--res-scale", type=float)
    parser.add_argument("--cap-scale", type=float)
    args = parser.parse_args()
    sys.stdout.write(header(args.corner, args.temp, args.wire_scale, args.vdd,
                            args.res_scale, args.cap_scale))


if __name__ == "__main__":
    main()
