"""Tuning law of the DCO.

period(band, fine, T) = Pband(band, T) + Pfine(fine, T) - Pfine(256, T)

Pband is linear in band code between the measured codes at fine 256, Pfine
piecewise linear between the measured fine codes at the fine bank's band,
and each is linear in temperature between the measured temperatures and
clamped outside them. Codes outside the measured span extend the end
segment.
"""

import numpy as np
from numba import njit

FINE_CENTRE = 256


def period_table(codes, table):
    temps = np.array(sorted(table), dtype=np.float64)
    periods = np.array([[1.0 / f for f in table[t]] for t in sorted(table)], dtype=np.float64)
    return temps, np.asarray(codes, dtype=np.float64), periods


@njit(cache=True)
def interpolate_code(codes, values, code):
    n = codes.size
    i = np.searchsorted(codes, code, side="right") - 1
    if i < 0:
        i = 0
    if i > n - 2:
        i = n - 2
    share = (code - codes[i]) / (codes[i + 1] - codes[i])
    return values[i] + share * (values[i + 1] - values[i])


@njit(cache=True)
def interpolate_table(temps, codes, periods, code, temperature):
    n = temps.size
    if n == 1 or temperature <= temps[0]:
        return interpolate_code(codes, periods[0], code)
    if temperature >= temps[n - 1]:
        return interpolate_code(codes, periods[n - 1], code)
    j = np.searchsorted(temps, temperature, side="right") - 1
    share = (temperature - temps[j]) / (temps[j + 1] - temps[j])
    low = interpolate_code(codes, periods[j], code)
    high = interpolate_code(codes, periods[j + 1], code)
    return low + share * (high - low)


@njit(cache=True)
def tuning_period(tables, band, fine, temperature):
    band_temps, band_codes, band_periods, fine_temps, fine_codes, fine_periods = tables
    base = interpolate_table(band_temps, band_codes, band_periods, band, temperature)
    offset = (interpolate_table(fine_temps, fine_codes, fine_periods, fine, temperature)
              - interpolate_table(fine_temps, fine_codes, fine_periods, FINE_CENTRE, temperature))
    return base + offset


class Tuning:
    def __init__(self, params):
        self.params = params
        self.tables = period_table(params.band_codes, params.band_freq_hz) + \
            period_table(params.fine_codes, params.fine_freq_hz)

    def period(self, band, fine, temperature=None):
        temperature = self.params.temp if temperature is None else temperature
        return tuning_period(self.tables, float(band), float(fine), float(temperature))

    def frequency(self, band, fine, temperature=None):
        return 1.0 / self.period(band, fine, temperature)

    def fine_step_hz(self, band, fine=FINE_CENTRE, temperature=None):
        """Mean frequency step a code over the 64 codes around fine."""
        low, high = max(fine - 32, 0), min(fine + 32, 511)
        return (self.frequency(band, high, temperature) - self.frequency(band, low, temperature)) / (high - low)

    def lock_code(self, frequency_hz, temperature=None):
        """Band and fine code nearest the frequency, taking the band whose
        fine code lies closest to the centre."""
        best = None
        for band in range(128):
            if not self.frequency(band, 0, temperature) <= frequency_hz <= self.frequency(band, 511, temperature):
                continue
            errors = [abs(self.frequency(band, code, temperature) - frequency_hz) for code in range(512)]
            fine = int(np.argmin(errors))
            if best is None or abs(fine - FINE_CENTRE) < abs(best[1] - FINE_CENTRE):
                best = (band, fine)
        if best is None:
            raise ValueError(f"{frequency_hz:.4e} Hz is outside every band")
        return best
