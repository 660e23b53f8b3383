#!/usr/bin/env python3
"""Tracking gear of the loop model with every noise input scaled, on the
parameters that model bench runs wrote (params_<corner>.json in their run
folders). The gain servo settles from the counted beta at each scale, and
its settling from lock is read on the logic's twin from reset."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import jitter, loop  # noqa: E402
from model.params import CornerParams, ParamsError  # noqa: E402
from model.tuning import Tuning  # noqa: E402

SEED = 1
TRANSFER_SEEDS = range(1, 9)


def scaled_figures(params, scale):
    params = jitter.scaled_noise(params, scale)
    band, _ = Tuning(params).lock_code(loop.TARGET_HZ)
    shift = loop.C["TRACK_SHIFT_DEFAULT"]
    gains = loop.tracking_gains(params, band, seed=SEED)
    settled = loop.servo_settled(params, gains.beta, shift, SEED)
    servo = loop.servo_settle(params, SEED, loop.start_phases([SEED])[0])
    transfer = loop.pooled_transfer(params, settled.beta, settled.alpha, TRANSFER_SEEDS, loop.SHORTEST_TRANSFER,
                                    servo=True, counted=gains.beta, shift=shift)
    tones = loop.tone_transfer(params, settled.beta, settled.alpha, loop.TONE_SEEDS, servo=True, counted=gains.beta,
                               shift=shift)
    lane = jitter.lane_jitter(params, settled.beta, settled.alpha, SEED, counted=gains.beta)
    return {"track_beta": gains.beta, "servo_beta": settled.beta, "servo_settle_us": servo.settle_us,
            "servo_end_beta": servo.end_beta, "bandwidth_mhz": transfer.bandwidth_mhz,
            "bandwidth_spread_mhz": transfer.bandwidth_spread_mhz, "peaking_db": tones.peaking_db,
            "peaking_mhz": tones.frequency_hz / 1e6, "peaking_error_db": tones.standard_error_db,
            "jitter_ps": lane.jitter_s * 1e12}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="+", type=Path)
    parser.add_argument("--scale", type=float, action="append")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    scales = args.scale or [0.5, 2.0]
    rows = []
    try:
        for path in args.params:
            params = CornerParams.load(path)
            for scale in scales:
                figures = scaled_figures(params, scale)
                rows.append({"params": str(path), "corner": params.corner, "wire_scale": params.wire_scale,
                             "noise_scale": scale, **figures})
                print(f"{params.corner} wire_scale {params.wire_scale:g} noise x{scale:g}: "
                      + " ".join(f"{name} = {value:.4g}" for name, value in figures.items()), flush=True)
    except (OSError, ParamsError, ValueError) as error:
        print(f"noise scale failed: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
