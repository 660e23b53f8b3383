#!/usr/bin/env python3
"""Source and drain junction capacitance of the cml_buf devices on the kit's BSIM-CMG cards."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import corner  # noqa: E402

FREQ_HZ = 1e9
FIGURES = ("off_vgs", "cjdt_nin", "cjst_nin", "cjdt_nip", "cjdt_ntail", "node_cap", "node_g")
JUNCTION_CAPS = ("cjs", "cjd", "cjsws", "cjswd", "cjswgs", "cjswgd")
FATAL = re.compile(r"\berror\b|fatal|abort|no such|not found|unknown", re.IGNORECASE)

# drawn-style geometry for the positive check: fin pitch from the cards' fpitch, and the
# diffusion between two gates of the 54 nm site pitch less the 20 nm gate
FIN_PITCH = 27e-9
DIFFUSION = 54e-9 - 20e-9


class JunctionError(RuntimeError):
    pass


def zeroed_card(text):
    """The model file with every card's junction capacitances set to zero."""
    extra = "+" + " ".join(f"{name}=0" for name in JUNCTION_CAPS) + "\n"
    out, models = [], 0
    for line in text.splitlines(keepends=True):
        out.append(line)
        if re.match(r"\s*\.model\s", line, re.IGNORECASE):
            if not line.endswith("\n"):
                out[-1] += "\n"
            out.append(extra)
            models += 1
    if not models:
        raise JunctionError("no .model card in the model file")
    return "".join(out)


def junction_geometry(nfin):
    """asej, psej (and the same for the drain) of one device with nfin fins."""
    width = nfin * FIN_PITCH
    return width * DIFFUSION, 2 * (width + DIFFUSION)


def with_areas(text):
    """The block with junction areas and perimeters added to every FinFET."""
    out, devices = [], 0
    for line in text.splitlines():
        match = re.match(r"(N\S+\s.*\bnfin=(\d+))(.*)$", line, re.IGNORECASE)
        if match:
            area, perimeter = junction_geometry(int(match.group(2)))
            line = (f"{match.group(1)} asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} "
                    f"pdej={perimeter:.4g}{match.group(3)}")
            devices += 1
        out.append(line)
    if not devices:
        raise JunctionError("no FinFET with nfin in the block")
    return "\n".join(out) + "\n"


def read_log(text):
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise JunctionError("; ".join(bad[:3]))
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in FIGURES:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise JunctionError(f"{match.group(1)} gave {match.group(2)!r}") from None
    missing = [name for name in FIGURES if name not in values or not math.isfinite(values[name])]
    if missing:
        raise JunctionError("missing figures: " + " ".join(missing))
    return values


def run_case(folder, name, model_text, block_text):
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.sp").write_text(model_text)
    header = corner.header("tt").splitlines()
    header[1] = f".include {folder / 'models.sp'}"
    (folder / "hdr.sp").write_text("\n".join(header) + "\n")
    (folder / "block.sp").write_text(block_text)
    deck = ((HERE / "junction_tb.sp").read_text()
            .replace("@HEADER@", str(folder / "hdr.sp"))
            .replace("@BLOCK@", str(folder / "block.sp"))
            .replace("@FREQ@", f"{FREQ_HZ:g}"))
    (folder / "junction_tb.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "junction_tb.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "junction_tb.log").write_text(log)
    if result.returncode:
        raise JunctionError(f"{name}: ngspice exit {result.returncode}")
    return read_log(log)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True)
    args = parser.parse_args(argv)
    kit_card = Path(corner.header("tt").splitlines()[1].split(None, 1)[1]).read_text()
    block = (ROOT / "blocks" / "cml_buf.sp").read_text()
    cases = {"kit": (kit_card, block),
             "zeroed": (zeroed_card(kit_card), block),
             "areas": (kit_card, with_areas(block)),
             "areas_zeroed": (zeroed_card(kit_card), with_areas(block))}
    results = {}
    try:
        for name, (card, text) in cases.items():
            results[name] = run_case(args.run.resolve(), name, card, text)
    except JunctionError as error:
        print(f"junctions.py: {error}", file=sys.stderr)
        return 1
    print("case " + " ".join(FIGURES))
    for name, values in results.items():
        print(name + " " + " ".join(f"{values[key]:.4g}" for key in FIGURES))
    for name in ("zeroed", "areas", "areas_zeroed"):
        added = (results[name]["node_cap"] - results["kit"]["node_cap"]) * 1e15
        print(f"{name}_minus_kit_ff = {added:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
