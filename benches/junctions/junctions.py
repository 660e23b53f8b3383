#!/usr/bin/env python3
"""The junction geometry on every device of the project's netlists, and the source and drain
junction capacitance that it gives the cml_buf devices on the kit's BSIM-CMG cards."""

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

# the one geometry of every device's source and drain junctions: each fin is as wide as the fin
# pitch of the cards (fpitch), with the diffusion between two gates of the 54 nm gate pitch less
# the 20 nm gate, and the perimeter taken all round
FIN_PITCH = 27e-9
DIFFUSION = 54e-9 - 20e-9
# the lines that state it in every subcircuit or deck that holds a device
GEOMETRY = (".param fin_pitch=27n diff_len=34n",
            ".func jarea(n) {n*fin_pitch*diff_len}",
            ".func jperim(n) {2*(n*fin_pitch+diff_len)}")
DEVICE = re.compile(r"N\S+\s", re.IGNORECASE)
AREAS = re.compile(r"\s+(asej|adej|psej|pdej)=\{j(?:area|perim)\(\d+\)\}")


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


def device_terms(nfin):
    return f"asej={{jarea({nfin})}} adej={{jarea({nfin})}} psej={{jperim({nfin})}} pdej={{jperim({nfin})}}"


def geometry_problems(text):
    """What keeps a netlist from giving every device the one junction geometry: each subcircuit
    (or the top level of a deck) that holds a device states GEOMETRY before its first device, and
    every device carries device_terms of its own fin count, on one line. Returns a list of
    problems, empty when the netlist holds; a region without the geometry is named once."""
    problems = []
    region, stated, named = "top level", set(), False
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        word = line.strip()
        if word.lower().startswith(".subckt"):
            region, stated, named = f"subcircuit {word.split()[1] if len(word.split()) > 1 else '?'}", set(), False
        elif word.lower().startswith(".ends"):
            region, stated, named = "top level", set(), False
        elif word in GEOMETRY:
            stated.add(word)
        elif DEVICE.match(word):
            code = word.split("$", 1)[0]
            name = word.split()[0]
            missing = [item for item in GEOMETRY if item not in stated]
            if missing and not named:
                named = True
                problems.append(f"line {number}: {name} in {region} ahead of: {'; '.join(missing)}")
            if number < len(lines) and lines[number].lstrip().startswith("+"):
                problems.append(f"line {number}: {name} continues on the next line")
                continue
            fins = re.findall(r"\bnfin=(\d+)\b", code)
            if len(fins) != 1:
                problems.append(f"line {number}: {name} has {len(fins)} nfin values")
                continue
            found = re.findall(r"\b(asej|adej|psej|pdej)=(\S+)", code)
            if " ".join(f"{key}={value}" for key, value in found) != device_terms(fins[0]):
                problems.append(f"line {number}: {name} with nfin={fins[0]} carries "
                                f"{' '.join(f'{key}={value}' for key, value in found) or 'no junction terms'}")
    return problems


def stripped(text):
    """The netlist with the junction terms taken off every device."""
    out = []
    for line in text.splitlines():
        if DEVICE.match(line.strip()):
            code, dollar, comment = line.partition("$")
            line = AREAS.sub("", code) + dollar + comment
        out.append(line)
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


def netlists():
    """Every netlist of the project that holds a device: the blocks and the benches' own decks."""
    paths = sorted((ROOT / "blocks").glob("*.sp")) + sorted((ROOT / "benches").glob("*/*.sp"))
    return [path for path in paths if any(DEVICE.match(line.strip()) for line in path.read_text().splitlines())]


def check(paths):
    """Prints each netlist's device count; returns the problems of all of them."""
    problems = []
    for path in paths:
        text = path.read_text()
        devices = sum(1 for line in text.splitlines() if DEVICE.match(line.strip()))
        found = geometry_problems(text)
        print(f"{path.relative_to(ROOT)} devices = {devices} problems = {len(found)}")
        problems += [f"{path.relative_to(ROOT)}: {problem}" for problem in found]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True)
    args = parser.parse_args(argv)
    paths = netlists()
    if not paths:
        print("junctions.py: no netlist with a device", file=sys.stderr)
        return 1
    problems = check(paths)
    if problems:
        print("junctions.py: " + "\n".join(problems), file=sys.stderr)
        return 1
    kit_card = Path(corner.header("tt").splitlines()[1].split(None, 1)[1]).read_text()
    block = (ROOT / "blocks" / "cml_buf.sp").read_text()
    cases = {"blocks": (kit_card, block),
             "stripped": (kit_card, stripped(block)),
             "zeroed": (zeroed_card(kit_card), block)}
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
    for name in ("blocks", "zeroed"):
        added = (results[name]["node_cap"] - results["stripped"]["node_cap"]) * 1e15
        print(f"{name}_minus_stripped_ff = {added:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
