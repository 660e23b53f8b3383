"""First estimates of the loop's random noise from device noise.

These are estimates from device thermal noise and a stated noise factor, not
simulated noise: ngspice's devices are silent in a transient. The estimate
from the impulse sensitivity function of the ring replaces the DCO figure
when it exists.
"""

import math

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# BSIM-CMG's default charge-based thermal noise model, which the kit's cards
# leave at its defaults, gives about the long-channel 2/3 in saturation. The
# short-channel excess is not in the estimate, which may read low for it.
NOISE_FACTOR = 2.0 / 3.0
# a three-stage ring switches its inverters through the middle of the supply
SLVT_THRESHOLD_V = 0.20
SHAPE_FACTOR = 1.0


def ring_phase_noise(power_w, frequency_hz, offset_hz, vdd, temperature_c=25.0,
                     threshold_v=SLVT_THRESHOLD_V, noise_factor=NOISE_FACTOR, shape=SHAPE_FACTOR):
    """Single-sideband phase noise L(offset) of a single-ended inverter ring
    from its supply power, after Hajimiri, Limotyrakis and Lee (Jitter and
    phase noise in ring oscillators, 1999):
    L = 8/(3 eta) kT/P VDD/Vchar (f0/offset)^2, Vchar = (VDD/2 - Vt)/gamma.
    Estimate from device thermal noise, not a simulation."""
    if power_w <= 0 or frequency_hz <= 0 or offset_hz <= 0:
        raise ValueError("power, frequency and offset must be positive")
    overdrive = vdd / 2 - threshold_v
    if overdrive <= 0:
        raise ValueError(f"half the supply ({vdd / 2:.3f} V) does not exceed the threshold")
    thermal = BOLTZMANN * (temperature_c + KELVIN)
    characteristic = overdrive / noise_factor
    return 8 / (3 * shape) * thermal / power_w * vdd / characteristic * (frequency_hz / offset_hz) ** 2


def period_jitter(phase_noise, offset_hz, frequency_hz):
    """Rms white period jitter of an oscillator whose phase noise falls at
    20 dB a decade: L(offset) = f0^3 sigma^2 / offset^2."""
    return math.sqrt(phase_noise * offset_hz ** 2 / frequency_hz ** 3)


def dco_period_jitter(power_w, frequency_hz, vdd, temperature_c=25.0, **options):
    """White period jitter of the DCO, an estimate from device thermal noise."""
    offset = 1e6
    return period_jitter(ring_phase_noise(power_w, frequency_hz, offset, vdd, temperature_c, **options),
                         offset, frequency_hz)


def reference_edge_jitter(floor_dbc_hz=-150.0, frequency_hz=250e6):
    """Rms jitter of each reference edge from a white phase noise floor,
    integrated over both sidebands up to half the edge rate. An estimate
    from the stated floor, not from a simulation."""
    phase = math.sqrt(2 * 10 ** (floor_dbc_hz / 10) * frequency_hz / 2)
    return phase / (2 * math.pi * frequency_hz)
