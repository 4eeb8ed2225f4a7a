"""SNDR of a code record: one tone against everything else in the band."""

import dataclasses

import numpy as np
from scipy.signal import windows

from model.curves import ModelError

# Blackman-Harris keeps the first-order shaped noise above the band from
# leaking into it; its main lobe is 4 bins wide on each side.
LOBE = 5
DC_BINS = 5


@dataclasses.dataclass
class Sndr:
    sndr_db: float
    signal: float        # mean-square, code units
    other: float         # mean-square in band, signal and DC excluded
    tone_bin: int


def power_spectrum(code):
    """One-sided mean-square per bin, windowed; a tone of amplitude A sums to A^2/2 over its lobe."""
    code = np.asarray(code, dtype=float)
    if code.ndim != 1 or len(code) < 1024:
        raise ModelError("a spectrum needs a record of at least 1024 codes")
    if not np.all(np.isfinite(code)):
        raise ModelError("the code record holds non-finite values")
    window = windows.blackmanharris(len(code), sym=False)
    spectrum = np.fft.rfft((code - code.mean()) * window)
    return 2 * np.abs(spectrum) ** 2 / (len(code) * np.sum(window ** 2))


def sndr(code, clock, band, tone, low=None):
    """SNDR from low (or the first bin past the DC lobe) up to band.

    A band that starts at low needs a record whose DC lobe ends below it, so a
    shorter record raises rather than reading from a higher frequency."""
    power = power_spectrum(code)
    count = len(code)
    tone_bin = int(round(tone * count / clock))
    last = int(np.floor(band * count / clock))
    first = DC_BINS
    if low is not None:
        first = int(np.ceil(low * count / clock - 1e-9))
        if first < DC_BINS:
            raise ModelError(f"a record of {count} codes cannot read the band from {low:g} Hz: "
                             f"its DC lobe reaches {DC_BINS * clock / count:.3g} Hz")
    if not first + LOBE <= tone_bin <= last - LOBE:
        raise ModelError(f"a tone at bin {tone_bin} does not fit the band of bins {first} to {last}")
    signal = power[tone_bin - LOBE:tone_bin + LOBE + 1].sum()
    inband = np.zeros(len(power), dtype=bool)
    inband[first:last + 1] = True
    inband[tone_bin - LOBE:tone_bin + LOBE + 1] = False
    other = power[inband].sum()
    if not other > 0:
        raise ModelError("nothing in the band but the tone; the record is too short or constant")
    return Sndr(10 * np.log10(signal / other), signal, other, tone_bin)


def shaped_noise_theory(clock, band, channels=2):
    """In-band mean-square of a first-order shaped quantiser of 1 LSB, in LSB^2."""
    return channels * (1 / 12) * (np.pi ** 2 / 3) * (2 * band / clock) ** 3
