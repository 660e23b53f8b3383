"""Corner crossings that the sign-off corners leave out, for runs outside signoff."""

import corner

# process corner, temperature, supply and passive spread of each crossing
CROSSINGS = {
    "ss_cold": {"corner": "ss", "temp": -40.0, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2},
    "ff_hot_low": {"corner": "ff", "temp": 125.0, "vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.8},
    "ss_fast_rc": {"corner": "ss", "temp": 125.0, "vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.8},
    "ff_slow_rc": {"corner": "ff", "temp": -40.0, "vdd": 0.735, "res_scale": 1.2, "cap_scale": 1.2},
}


def settings(name):
    if name not in CROSSINGS:
        raise SystemExit(f"crossing.py: no crossing {name!r}, known: {', '.join(CROSSINGS)}")
    return dict(CROSSINGS[name])


def header(name, wire_scale=1):
    entry = settings(name)
    return corner.header(entry["corner"], temp=entry["temp"], wire_scale=wire_scale, vdd=entry["vdd"],
                         res_scale=entry["res_scale"], cap_scale=entry["cap_scale"])


def corner_options(name):
    """The corner.py command-line options of a crossing, after the corner name."""
    entry = settings(name)
    return [entry["corner"], "--temp", f"{entry['temp']:g}", "--vdd", f"{entry['vdd']:g}",
            "--res-scale", f"{entry['res_scale']:g}", "--cap-scale", f"{entry['cap_scale']:g}"]


def add_option(parser):
    parser.add_argument("--crossing", choices=sorted(CROSSINGS),
                        help="run once at this corner crossing instead of the corner list")


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 2:
        raise SystemExit("usage: crossing.py NAME, prints the corner.py options of the crossing")
    print(" ".join(corner_options(sys.argv[1])))
