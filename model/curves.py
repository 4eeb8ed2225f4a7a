"""Tuning curve f(v_gate) of one ring, fitted through measured points."""

import numpy as np


class ModelError(Exception):
    pass


class TuningCurve:
    """A least-squares polynomial through measured (gate, frequency) points.

    A polynomial rather than a spline, because a spline through every point
    turns the few-ppm scatter of the period measurement into curvature, and
    so into distortion that the circuit does not have. Gates outside the
    measured range raise."""

    def __init__(self, gate, frequency, degree=None, mode="", source=""):
        gate = np.asarray(gate, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if gate.ndim != 1 or gate.shape != frequency.shape:
            raise ModelError("a tuning curve needs one frequency for each gate level")
        if len(gate) < 4:
            raise ModelError(f"a tuning curve needs at least 4 points, got {len(gate)}")
        if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(frequency))):
            raise ModelError("the tuning curve holds non-finite values")
        if np.any(np.diff(gate) <= 0):
            raise ModelError("the tuning curve's gate levels must rise")
        if np.any(frequency <= 0):
            raise ModelError("the tuning curve holds a frequency that is not positive")
        if np.any(np.diff(frequency) <= 0):
            raise ModelError("the tuning curve is not monotonic")
        self.gate = gate
        self.frequency = frequency
        self.mode = mode
        self.source = source
        self.degree = min(4, len(gate) - 3) if degree is None else degree
        self.low, self.high = gate[0], gate[-1]
        self.centre = (self.low + self.high) / 2
        self.half = (self.high - self.low) / 2
        self.coefficients = np.polynomial.polynomial.polyfit((gate - self.centre) / self.half, frequency, self.degree)
        self.residual = frequency - self(gate)

    def __call__(self, gate):
        gate = np.asarray(gate, dtype=float)
        # a rounding margin of 1 uV, not an extrapolation
        if np.any(gate < self.low - 1e-6) or np.any(gate > self.high + 1e-6):
            raise ModelError(f"gate from {np.min(gate):.4f} to {np.max(gate):.4f} V leaves the measured "
                             f"{self.mode} range {self.low:.4f} to {self.high:.4f} V")
        return np.polynomial.polynomial.polyval((gate - self.centre) / self.half, self.coefficients)

    def gain(self, gate):
        """df/dv in Hz/V."""
        derivative = np.polynomial.polynomial.polyder(self.coefficients)
        return np.polynomial.polynomial.polyval((np.asarray(gate, float) - self.centre) / self.half, derivative) / self.half

    def to_dict(self):
        return {"gate_v": self.gate.tolist(), "frequency_hz": self.frequency.tolist(),
                "degree": self.degree, "mode": self.mode, "source": self.source}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(data["gate_v"], data["frequency_hz"], data.get("degree"), data.get("mode", ""),
                       data.get("source", ""))
        except (KeyError, TypeError) as error:
            raise ModelError(f"garbled tuning curve: {error}") from None

    @classmethod
    def linear(cls, rest, gain, centre, half_span, points=7, mode=""):
        """An ideal ring, for tests and for the theory the model is checked against."""
        gate = centre + np.linspace(-half_span, half_span, points)
        return cls(gate, rest + gain * (gate - centre), degree=1, mode=mode, source="linear")
