"""Two rings as PFM encoders, sampled and differenced as the frequency-to-digital logic does."""

import dataclasses
import math

import numpy as np
from scipy import signal as filters

from model.curves import ModelError

STATES = 42            # tap events in one ring period
PHASES = 8 * STATES    # ring phase mod 8 periods
HALF = PHASES // 2

# lower edge of the audio band in both modes
BAND_LOW = 20.0

MODES = {
    "hr": {"clock": 5.12e6, "band": 20e3, "offset_lsb": 6.0},
    "lp": {"clock": 1.28e6, "band": 10e3, "offset_lsb": 8.0},
}

# three-sigma matching bounds that the mismatch rows hold
GAIN_MISMATCH = 0.03


def coloured_noise(psd, count, rate, rng):
    """A real sequence whose one-sided density is psd(f), by shaping white noise in frequency."""
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1.0 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(np.asarray(psd(frequency[1:]), float) * rate / 2)
    return np.fft.irfft(spectrum * shape, count)


@dataclasses.dataclass
class Channel:
    """One ring: its tuning curve, optionally with a gain error and a rest offset about the bias level."""
    curve: object
    pivot: float
    gain_scale: float = 1.0
    offset_hz: float = 0.0
    frequency_noise: object = None     # one-sided density of the ring frequency, Hz^2/Hz

    def frequency(self, gate):
        nominal = self.curve(gate)
        if self.gain_scale == 1.0:
            return nominal + self.offset_hz
        rest = self.curve(self.pivot)
        return rest + self.gain_scale * (nominal - rest) + self.offset_hz


def gate_highpass(microphone, rate, corner, onset=None):
    """The microphone signal as the gate sees it through its first-order high-pass.

    With no onset the input is a steady, periodic record: the samples but the
    last span whole periods, the last repeats the first, and the filter is
    applied bin by bin. With an onset (at or before the first sample) the
    input was zero until then and held its first value up to the first
    sample, and the filter runs forward in time, exact for a linear ramp
    between samples."""
    microphone = np.asarray(microphone, float)
    if onset is None:
        scale = max(float(np.max(np.abs(microphone))), 1e-12)
        if abs(microphone[-1] - microphone[0]) > 1e-6 * scale:
            raise ModelError("a steady input must be periodic over the record")
        period = microphone[:-1]
        frequency = np.fft.rfftfreq(len(period), 1.0 / rate)
        response = 1j * frequency / corner / (1 + 1j * frequency / corner)
        filtered = np.fft.irfft(np.fft.rfft(period) * response, len(period))
        return np.append(filtered, filtered[0])

    if onset > 0:
        raise ModelError(f"the input's onset at {onset:.4g} s falls after the record starts")
    tau = 1 / (2 * math.pi * corner)
    step = 1 / rate
    decay = math.exp(-step / tau)
    slope_gain = -tau / step * math.expm1(-step / tau)
    first = microphone[0] * math.exp(onset / tau)
    rest, _ = filters.lfilter([slope_gain], [1, -decay], np.diff(microphone), zi=[decay * first])
    return np.concatenate([[first], rest])


def ring_states(channel, gates, clock, rng, start_phase):
    """Sampled ring phase in 1/42 of a period, mod 336.

    gates holds the gate level at every half clock, one more than twice the
    samples, and the phase advance over each clock is Simpson's rule on them."""
    frequency = channel.frequency(gates)
    period = 1.0 / clock
    advance = period / 6 * (frequency[:-2:2] + 4 * frequency[1:-1:2] + frequency[2::2])
    if channel.frequency_noise is not None:
        advance = advance + period * coloured_noise(channel.frequency_noise, len(advance), clock, rng)
    phase = start_phase + np.concatenate([[0.0], np.cumsum(advance)])
    return np.mod(np.floor(STATES * phase), PHASES).astype(np.int64)


def codes_from_states(states_p, states_n):
    """First difference of each ring's phase mod 336, then P minus N read as -168 to 167."""
    advance_p = np.mod(np.diff(states_p), PHASES)
    advance_n = np.mod(np.diff(states_n), PHASES)
    return np.mod(advance_p - advance_n + HALF, PHASES) - HALF


@dataclasses.dataclass
class Converter:
    """Pseudo-differential input: +v/2 on P and -v/2 on N at the microphone.

    mic_gain is the microphone-to-gate gain above the gate's high-pass corner."""
    mode: str
    bias: float
    mic_gain: float
    highpass_hz: float
    p: Channel
    n: Channel
    front_noise: object = None          # density at the differential microphone, V/rtHz

    @property
    def clock(self):
        return MODES[self.mode]["clock"]

    @property
    def band(self):
        return MODES[self.mode]["band"]

    @property
    def band_low(self):
        return BAND_LOW

    @property
    def lsb_hz(self):
        return self.clock / STATES

    def gates(self, microphone):
        swing = self.mic_gain * np.asarray(microphone, float) / 2
        return self.bias + swing, self.bias - swing

    def input_range(self):
        """Largest differential microphone amplitude that keeps both gates inside their measured curves."""
        room = []
        for channel, sign in ((self.p, 1), (self.n, -1)):
            low, high = channel.curve.low, channel.curve.high
            room.append((high - self.bias) if sign > 0 else (self.bias - low))
            room.append((self.bias - low) if sign > 0 else (high - self.bias))
        return 2 * min(room) / self.mic_gain

    def full_scale(self):
        """Differential microphone amplitude that spans the code window of +-168 LSB, at the bias slope."""
        slope = self.mic_gain / 2 * (self.p.curve.gain(self.bias) * self.p.gain_scale
                                     + self.n.curve.gain(self.bias) * self.n.gain_scale)
        return HALF * self.lsb_hz / slope

    def run(self, signal, samples, seed=1, onset=None):
        """Codes for samples + 1 clocks of signal(t), the differential microphone voltage; the first is dropped.

        Without an onset the signal is steady and periodic over the record. With
        one, the signal starts at onset (at or before t = 0) and the gate's
        high-pass decays from there."""
        # one stream for each source, so adding one leaves the others as they were
        start, noise_p, noise_n, noise_front = (np.random.default_rng(stream)
                                                for stream in np.random.SeedSequence(seed).spawn(4))
        time = np.arange(2 * samples + 1) / (2 * self.clock)
        microphone = np.asarray(signal(time), float) * np.ones_like(time)

        # The front end's noise is referred to the microphone through the whole
        # front end, so it passes the high-pass too. It is made periodic over
        # the record for the steady case.
        if self.front_noise is not None:
            noise = coloured_noise(lambda f: self.front_noise(f) ** 2, len(time) - 1, 2 * self.clock, noise_front)
            microphone = microphone + np.append(noise, noise[0])

        gate_p, gate_n = self.gates(gate_highpass(microphone, 2 * self.clock, self.highpass_hz, onset))
        phase_p, phase_n = start.random(2)
        states_p = ring_states(self.p, gate_p, self.clock, noise_p, phase_p)
        states_n = ring_states(self.n, gate_n, self.clock, noise_n, phase_n)
        return codes_from_states(states_p, states_n)

    def mean_code(self, microphone, clocks=128, seed=1, lead=0.0):
        """Mean code for a DC step at the microphone that arrives lead seconds before the record's first phase sample."""
        codes = self.run(lambda time: np.full_like(time, microphone), clocks, seed, onset=-lead)
        return float(np.mean(codes))


def build(mode, bias, mic_gain, curve, mismatch="n", ring_noise=None, front_noise=None, *, highpass_hz):
    """A converter with both rings on one measured curve.

    mic_gain is the gain above the gate's high-pass corner, highpass_hz.

    mismatch names the channel that carries the three-sigma bounds (tuning gain
    +3 %, rest offset of 6 LSB in HR and 8 LSB in LP), "p", "n" or None.
    ring_noise is the relative current-noise density of a ring stage, 1/Hz; the
    ring's frequency noise is then f0^2 times it."""
    if mode not in MODES:
        raise ModelError(f"unknown mode {mode!r}")
    if mismatch not in ("p", "n", None):
        raise ModelError(f"mismatch goes on 'p', 'n' or None, not {mismatch!r}")
    try:
        corner = float(highpass_hz)
    except (TypeError, ValueError):
        raise ModelError(f"no usable high-pass corner: {highpass_hz!r}") from None
    if not (math.isfinite(corner) and corner > 0):
        raise ModelError(f"the gate's high-pass corner must be a positive frequency, not {highpass_hz!r}")
    rest = float(curve(bias))
    noise = None if ring_noise is None else (lambda frequency: rest ** 2 * ring_noise(frequency))
    nominal = dict(curve=curve, pivot=bias, frequency_noise=noise)
    bounded = dict(nominal, gain_scale=1 + GAIN_MISMATCH, offset_hz=MODES[mode]["offset_lsb"] * MODES[mode]["clock"] / STATES)
    p = Channel(**(bounded if mismatch == "p" else nominal))
    n = Channel(**(bounded if mismatch == "n" else nominal))
    return Converter(mode, bias, mic_gain, corner, p, n, front_noise)
