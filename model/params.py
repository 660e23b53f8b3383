"""Corner parameters of the loop model."""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

SCALARS = ("vdd", "temp", "wire_scale", "detector_offset_s", "detector_sigma_s", "restart_delay_s",
           "logic_delay_s", "dco_period_jitter_s", "dco_flicker_corner_hz", "reference_jitter_s",
           "detector_noise_s", "divider_jitter_s", "clock_path_jitter_s", "lane_buffer_jitter_s")
NON_NEGATIVE = ("detector_sigma_s", "restart_delay_s", "logic_delay_s", "dco_period_jitter_s",
                "dco_flicker_corner_hz", "reference_jitter_s", "detector_noise_s", "divider_jitter_s",
                "clock_path_jitter_s", "lane_buffer_jitter_s")
# edge jitters that parameters written before the device-noise estimate do not hold
OPTIONAL = ("detector_noise_s", "divider_jitter_s", "clock_path_jitter_s", "lane_buffer_jitter_s",
            "sources", "comment")
REFERENCE_PERIOD_S = 4e-9


class ParamsError(ValueError):
    pass


@dataclass
class CornerParams:
    corner: str
    process: str
    vdd: float
    temp: float
    wire_scale: float
    band_codes: list
    band_freq_hz: dict
    fine_band: int
    fine_codes: list
    fine_freq_hz: dict
    detector_offset_s: float
    detector_sigma_s: float
    restart_delay_s: float
    logic_delay_s: float
    dco_period_jitter_s: float
    dco_flicker_corner_hz: float
    reference_jitter_s: float
    detector_noise_s: float = 0.0
    divider_jitter_s: float = 0.0
    clock_path_jitter_s: float = 0.0
    lane_buffer_jitter_s: float = 0.0
    sources: dict = field(default_factory=dict)
    comment: str = ""

    def __post_init__(self):
        self.band_codes = [int(code) for code in self.band_codes]
        self.fine_codes = [int(code) for code in self.fine_codes]
        self.band_freq_hz = {float(t): [float(f) for f in row] for t, row in self.band_freq_hz.items()}
        self.fine_freq_hz = {float(t): [float(f) for f in row] for t, row in self.fine_freq_hz.items()}
        self.validate()

    def validate(self):
        for name in SCALARS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParamsError(f"{self.corner}: {name} must be a finite number, not {value!r}")
        for name in NON_NEGATIVE:
            if getattr(self, name) < 0:
                raise ParamsError(f"{self.corner}: {name} is negative")
        if not self.vdd > 0:
            raise ParamsError(f"{self.corner}: vdd must be positive")
        if self.logic_delay_s >= REFERENCE_PERIOD_S / 2:
            raise ParamsError(f"{self.corner}: logic_delay_s must be under half a reference period")
        if not 0 <= self.fine_band <= 127:
            raise ParamsError(f"{self.corner}: fine_band {self.fine_band} is not a band code")
        check_table(self.corner, "band", self.band_codes, self.band_freq_hz, 127)
        check_table(self.corner, "fine", self.fine_codes, self.fine_freq_hz, 511)
        if not isinstance(self.sources, dict):
            raise ParamsError(f"{self.corner}: sources must be a mapping of field to run")

    def to_json(self):
        data = asdict(self)
        data["band_freq_hz"] = {repr(t): row for t, row in self.band_freq_hz.items()}
        data["fine_freq_hz"] = {repr(t): row for t, row in self.fine_freq_hz.items()}
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParamsError(f"not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParamsError("corner parameters must be a JSON object")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.name not in OPTIONAL}
        missing = sorted(required - data.keys())
        if missing:
            raise ParamsError(f"missing fields: {', '.join(missing)}")
        unknown = sorted(data.keys() - names)
        if unknown:
            raise ParamsError(f"unknown fields: {', '.join(unknown)}")
        try:
            return cls(**data)
        except (TypeError, ValueError, AttributeError) as error:
            if isinstance(error, ParamsError):
                raise
            raise ParamsError(str(error)) from None

    def save(self, path):
        Path(path).write_text(self.to_json() + "\n")

    @classmethod
    def load(cls, path):
        return cls.from_json(Path(path).read_text())


def check_table(corner, name, codes, table, top):
    if len(codes) < 2:
        raise ParamsError(f"{corner}: {name}_codes needs two codes at least")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise ParamsError(f"{corner}: {name}_codes must rise strictly")
    if codes[0] < 0 or codes[-1] > top:
        raise ParamsError(f"{corner}: {name}_codes must lie within 0 to {top}")
    if not table:
        raise ParamsError(f"{corner}: {name}_freq_hz has no temperature")
    for temp, row in table.items():
        if not math.isfinite(temp):
            raise ParamsError(f"{corner}: {name}_freq_hz has a non-finite temperature")
        if len(row) != len(codes):
            raise ParamsError(f"{corner}: {name}_freq_hz at {temp} C has {len(row)} points for {len(codes)} codes")
        if not all(math.isfinite(f) and f > 0 for f in row):
            raise ParamsError(f"{corner}: {name}_freq_hz at {temp} C holds a non-positive or non-finite value")


def load_corner(corner, folder=None):
    folder = Path(folder) if folder else Path(__file__).resolve().parents[1] / "tests" / "cases"
    return CornerParams.load(folder / f"params_{corner}.json")
