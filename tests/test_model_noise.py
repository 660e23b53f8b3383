import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402


def test_ring_phase_noise_known_value():
    # 8/3 kT/P VDD gamma/(VDD/2 - Vt) (f0/df)^2 at 300 K, 1 mW, 1 V, Vt 0.3, gamma 1
    value = noise.ring_phase_noise(1e-3, 1e9, 1e6, 1.0, temperature_c=300 - 273.15, threshold_v=0.3,
                                   noise_factor=1.0)
    expected = 8 / 3 * 1.380649e-23 * 300 / 1e-3 * 1.0 / 0.2 * 1e6
    assert value == pytest.approx(expected, rel=1e-9)


def test_phase_noise_scales_with_power_and_offset():
    base = noise.ring_phase_noise(3e-3, 6e9, 1e6, 0.7)
    assert noise.ring_phase_noise(6e-3, 6e9, 1e6, 0.7) == pytest.approx(base / 2)
    assert noise.ring_phase_noise(3e-3, 6e9, 2e6, 0.7) == pytest.approx(base / 4)


def test_period_jitter_inverts_the_phase_noise():
    sigma = 50e-15
    phase_noise = 6e9 ** 3 * sigma ** 2 / 1e6 ** 2
    assert noise.period_jitter(phase_noise, 1e6, 6e9) == pytest.approx(sigma)
    jitter = noise.dco_period_jitter(3.1e-3, 6e9, 0.7)
    assert 10e-15 < jitter < 200e-15


def test_reference_floor_as_edge_jitter():
    # -150 dBc/Hz over both sidebands to 125 MHz is 0.5 mrad, 0.318 ps at 250 MHz
    assert noise.reference_edge_jitter(-150.0, 250e6) == pytest.approx(0.3183e-12, rel=1e-3)
    assert noise.reference_edge_jitter(-144.0, 250e6) == pytest.approx(
        2 * noise.reference_edge_jitter(-150.0, 250e6), rel=0.01)


@pytest.mark.parametrize("arguments", [(0.0, 6e9, 1e6, 0.7), (3e-3, 6e9, 0.0, 0.7), (3e-3, 6e9, 1e6, 0.3)])
def test_bad_inputs_fail(arguments):
    with pytest.raises(ValueError):
        noise.ring_phase_noise(*arguments)
