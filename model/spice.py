"""Block simulations that feed the model, run in ngspice at the corner that signoff sets."""

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess
import time

import numpy as np
from scipy import integrate

from model.curves import ModelError, TuningCurve

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# taps of ring P, nodes of the tuning deck
TAPS = [f"v(tp{index})" for index in range(21)]

# Gate sweeps about the settled bias level. A step settles for a fixed time
# plus settle_periods of its own periods, then lasts 1.3 periods, so that every
# tap shows one whole period. VRING settles within nanoseconds in HR at
# typical but takes periods where the follower runs in weak inversion. Where
# the HR gate settles low (slow corner) the ring slows about 6.5 times over the
# lower half of the sweep, so the HR steps are planned for 8.
SWEEPS = {
    "hr": {"half_span": 0.12, "points": 9, "settle": 15e-9, "settle_periods": 0.5, "rest_stop": 300e-9,
           "step_periods": 1.3, "bottom_period": 8.0},
    "lp": {"half_span": 0.03, "points": 7, "settle": 100e-9, "settle_periods": 0.0, "rest_stop": 0.9e-6,
           "step_periods": 1.3, "bottom_period": 1.6},
}

# points a curve keeps at least, the bias level among them
MIN_POINTS = 6

# a ring slower than the probe's window gets a probe three times longer, twice at most
PROBE_ATTEMPTS = 3

# ring supply load of the front end's held rings, from their mean current
RING_LOAD = {"hr": "14.3k", "lp": "215k"}

NOISE_FREQUENCIES = (10.0, 1e7)

# frequency of the front end's microphone-to-gate gain
GAIN_HZ = 1e3

# gate admittance probe, low enough that the follower input is a plain capacitance
ADMITTANCE_HZ = 1e-3

# holds both gates at the settled level for the operating point, or through
# a lower resistance at the bias level, where it carries the gate current
HOLD_OHMS = 1e12
BIAS_HOLD_OHMS = 1e9
HOLD_TOLERANCE = 0.01
HOLD_ATTEMPTS = 3

# stage transitions in one ring period
TRANSITIONS = 42


@dataclasses.dataclass
class Corner:
    name: str
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path

    @classmethod
    def from_environment(cls, folder=None):
        values = {}
        for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                raise ModelError(f"{key} is not set; the model bench runs under signoff")
            values[key] = os.environ[key]
        folder = pathlib.Path(folder or os.environ.get("SIGNOFF_DIR") or ".").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        corner = cls(values["SIGNOFF_CORNER"], pathlib.Path(values["SIGNOFF_HEADER"]),
                     pathlib.Path(values["SIGNOFF_NETLIST"]), folder)
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise ModelError(f"missing {path}")
        return corner


@dataclasses.dataclass
class FrontEnd:
    """Settled operating point, gate high-pass and noise of the front end in one mode.

    mic_gain is measured at GAIN_HZ. The gate node is a conductance to the bias
    level in parallel with a capacitance (the microphone's among them), so the
    microphone reaches the gate through a first-order high-pass."""
    mode: str
    gate_v: float
    vring_v: float
    bias_v: float
    mic_gain: float
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    gate_conductance_s: float
    gate_capacitance_f: float

    def __post_init__(self):
        for name in ("gate_conductance_s", "gate_capacitance_f"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
                raise ModelError(f"{self.mode} {name} must be a positive number, not {value!r}")

    @property
    def highpass_hz(self):
        return self.gate_conductance_s / (2 * np.pi * self.gate_capacitance_f)

    @property
    def passband_gain(self):
        """Microphone-to-gate gain above the high-pass corner."""
        return self.mic_gain * np.hypot(1.0, self.highpass_hz / GAIN_HZ)

    def density(self, frequency):
        """Input-referred density at the differential microphone, V/rtHz, log-log interpolated."""
        frequency = np.clip(np.asarray(frequency, float), self.noise_frequency[0], self.noise_frequency[-1])
        return np.exp(np.interp(np.log(frequency), np.log(self.noise_frequency), np.log(self.noise_density)))

    def band_noise(self, low, high, points=4000):
        """Rms noise at the differential microphone from low to high, through the gate's high-pass, V."""
        if not 0 < low < high:
            raise ModelError(f"a noise band needs 0 < low < high, not {low!r} to {high!r}")
        frequency = np.geomspace(low, high, points)
        ratio = (frequency / self.highpass_hz) ** 2
        power = self.density(frequency) ** 2 * ratio / (1 + ratio)
        return float(np.sqrt(integrate.trapezoid(power, frequency)))


@dataclasses.dataclass
class StageNoise:
    """Drain noise of one conducting ring-stage device, as white plus flicker current noise.

    A device moves the ring's timing only while its stage switches, for 1/42 of
    the period. White noise averaged over that short window is 42 times
    stronger, which cancels the duty factor, so the ring's relative frequency
    noise is S_i / I^2. Flicker noise is slow and gets no such gain, so it
    enters 42 times weaker: S_i / (42 I^2)."""
    mode: str
    white: float          # A^2/Hz
    flicker: float        # A^2, density is flicker / f
    current: float        # A

    def relative(self, frequency):
        """One-sided density of the ring's relative frequency noise, 1/Hz."""
        return (self.white + self.flicker / (TRANSITIONS * np.asarray(frequency, float))) / self.current ** 2


def figures(text, names):
    """'name = number' lines of a log; each name must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"unparsed figure line {line.strip()!r}") from None
            if not np.isfinite(value):
                raise ModelError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")
    return found


def read_columns(path, count):
    """A wrdata file: pairs of (scale, value) columns, one pair per vector."""
    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ModelError(f"missing or empty simulation output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unparsed data: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise ModelError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite values")
    scale = data[:, 0]
    if np.any(data[:, 0::2] != scale[:, None]):
        raise ModelError(f"{path}: the vectors do not share one scale")
    return scale, data[:, 1::2]


def period_frequency(time, taps, vring, start, stop):
    """Ring frequency from the last whole period of every tap in [start, stop].

    A tap's rising crossings of half the ring supply are one period apart
    whatever the stage delays, so every tap with two crossings in the window
    gives the period, and their mean is the frequency."""
    periods = []
    inside = (time >= start) & (time <= stop)
    for tap in taps:
        level = tap[inside] - vring[inside] / 2
        moment = time[inside]
        rising = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
        if len(rising) < 2:
            continue
        edges = [moment[i] - level[i] * (moment[i + 1] - moment[i]) / (level[i + 1] - level[i]) for i in rising[-2:]]
        periods.append(edges[1] - edges[0])
    if len(periods) < 3:
        raise ModelError(f"only {len(periods)} taps gave a whole period between {start:.4g} and {stop:.4g} s")
    periods = np.array(periods)
    if periods.max() > 1.05 * periods.min():
        raise ModelError(f"tap periods spread from {periods.min():.4g} to {periods.max():.4g} s between {start:.4g} and {stop:.4g} s")
    return 1.0 / periods.mean()


def run_ngspice(deck, folder):
    """One batch run; its log beside the deck. A non-zero exit is a failed simulation."""
    log = deck.with_suffix(".log")
    started = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise ModelError(f"ngspice exited {status} on {deck}; see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(Error|.*fatal)", line, re.IGNORECASE) or "timestep too small" in line:
            raise ModelError(f"{deck.name}: {line.strip()}; see {log}")
    return text, time.monotonic() - started


def deck_head(corner, title, *includes):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def settled_level(corner, mode):
    """Settled gate level of the schematic channel, whose operating point converges at every corner."""
    lines = deck_head(corner, f"model: settled gate level in {mode.upper()}")
    lines += [f".param hr={1 if mode == 'hr' else 0} rring={RING_LOAD[mode]}",
              f".include {ROOT / 'benches/model/settled.sp'}",
              ".control", "set num_threads=1", "op", f"let {mode}_level_v = v(gate)", f"let {mode}_source_v = v(bias)",
              f"echo \"{mode}_level_v = $&{mode}_level_v\"", f"echo \"{mode}_source_v = $&{mode}_source_v\"",
              ".endc", ".end"]
    text, seconds = run_ngspice(write(corner.folder / f"settled_{mode}.sp", lines), corner.folder)
    values = figures(text, [f"{mode}_level_v", f"{mode}_source_v"])
    return values[f"{mode}_level_v"], values[f"{mode}_source_v"], seconds


def front_end_deck(corner, mode, level, hold_ohm=HOLD_OHMS):
    """The noise bench's circuit in one mode: .op, the microphone's gain, the gate's admittance and .noise."""
    source = (ROOT / "benches" / "noise.sp").read_text()
    body = source.split("\n", 1)[1].split(".control", 1)[0]
    if "Vmode mode 0 {vddd}" not in body or body.count(" 14.3k noisy=0") != 2:
        raise ModelError("the noise bench's mode source or ring loads are not where the model expects them")
    body = body.replace("Vmode mode 0 {vddd}", "Vmode mode 0 {hr*vddd}")
    body = body.replace(" 14.3k noisy=0", " {rring} noisy=0")
    low, high = NOISE_FREQUENCIES
    # With the extracted core the LP operating point does not converge at
    # slow, where the pseudo-resistors all but open, and lands with the
    # followers off. Both gates are therefore held at the settled level of
    # the schematic channel through 1 TOhm, which is noiseless and far above
    # the gate node's 88 MOhm at 1 kHz. Its conductance is taken off the gate's.
    hold = [f"Vlevel level 0 {level:.6g}", f"Rhold_p level gate_p {hold_ohm:g} noisy=0",
            f"Rhold_n level gate_n {hold_ohm:g} noisy=0"]

    # Opposite currents into the two gates leave the bias node still, as the
    # differential signal does.
    probe = ["Iprobe_p 0 gate_p dc 0 ac 0", "Iprobe_n gate_n 0 dc 0 ac 0"]
    control = [f".param hr={1 if mode == 'hr' else 0} rring={RING_LOAD[mode]}",
               ".control", "set num_threads=1", "set filetype=ascii",
               "op",
               f"let {mode}_gate_v = v(gate_p)",
               f"let {mode}_vring_v = v(vring_p)",
               f"let {mode}_bias_v = v(bias)",
               f"echo \"{mode}_gate_v = $&{mode}_gate_v\"",
               f"echo \"{mode}_vring_v = $&{mode}_vring_v\"",
               f"echo \"{mode}_bias_v = $&{mode}_bias_v\"",
               f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}",
               f"let {mode}_mic_gain = mag(v(gate_p)) / 0.5",
               f"echo \"{mode}_mic_gain = $&{mode}_mic_gain\"",
               "alter @vin[acmag] = 0",
               "alter @iprobe_p[acmag] = 1",
               "alter @iprobe_n[acmag] = 1",
               f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}",
               "let admittance = 1 / v(gate_p)",
               f"let {mode}_gate_conductance_s = real(admittance) - {1 / hold_ohm:g}",
               f"let {mode}_gate_capacitance_f = imag(admittance) / (2 * pi * {ADMITTANCE_HZ:g})",
               f"echo \"{mode}_gate_conductance_s = $&{mode}_gate_conductance_s\"",
               f"echo \"{mode}_gate_capacitance_f = $&{mode}_gate_capacitance_f\"",
               "alter @iprobe_p[acmag] = 0",
               "alter @iprobe_n[acmag] = 0",
               "alter @vin[acmag] = 1",
               f"noise v(vring_p, vring_n) Vin dec 5 {low:g} {high:g}",
               "setplot previous",
               f"wrdata frontend_{mode}_noise.txt inoise_spectrum",
               ".endc", ".end"]
    lines = deck_head(corner, f"model: front end of both channels in {mode.upper()}, operating point, gain and noise")
    return write(corner.folder / f"frontend_{mode}.sp", lines + [body] + hold + probe + control)


def front_end(corner, mode, at_bias=False):
    """Front end with both gates held at their settled level, or at the bias level.

    At the bias level the hold must carry the follower's gate current, so it
    drops to 1 GOhm (0.5 mV for 0.5 pA), still 11 times the gate node's
    impedance at 1 kHz, which lowers the microphone gain by about 0.4 %."""
    level, bias, seconds = settled_level(corner, mode)
    if at_bias:
        level = bias

    # The extracted followers draw a little more or less gate current than the
    # schematic channel's, and on the hold's exponential side (fast corner)
    # that moves the gate by about 10 mV. The 1 TOhm hold barely loads the
    # gate, so the level it settles at is the extracted circuit's own, and the
    # run is repeated held there.
    hold_ohm = BIAS_HOLD_OHMS if at_bias else HOLD_OHMS
    for _ in range(HOLD_ATTEMPTS):
        text, run_seconds = run_ngspice(front_end_deck(corner, mode, level, hold_ohm), corner.folder)
        seconds += run_seconds
        front = read_front_end(corner, mode, text)
        if abs(front.gate_v - level) <= HOLD_TOLERANCE:
            return front, seconds
        if at_bias:
            break
        level = front.gate_v
    raise ModelError(f"the {mode} gate settles at {front.gate_v:.4f} V, 10 mV or more from the held {level:.4f} V")


def read_front_end(corner, mode, text):
    names = ("gate_v", "vring_v", "bias_v", "mic_gain", "gate_conductance_s", "gate_capacitance_f")
    values = figures(text, [f"{mode}_{name}" for name in names])
    frequency, density = read_columns(corner.folder / f"frontend_{mode}_noise.txt", 1)
    density = density[:, 0]
    if np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"front-end noise of {mode} is not a positive spectrum")
    gain = values[f"{mode}_mic_gain"]
    if not 0 < gain < 1:
        raise ModelError(f"microphone-to-gate gain of {gain:.3g} in {mode}")
    return FrontEnd(mode, values[f"{mode}_gate_v"], values[f"{mode}_vring_v"], values[f"{mode}_bias_v"], gain,
                    frequency, density, values[f"{mode}_gate_conductance_s"], values[f"{mode}_gate_capacitance_f"])


def stage_noise_deck(corner, front):
    lines = deck_head(corner, "model: drain noise of one ring stage at each mode's ring supply")
    lines += [".param vring=0.5 vin=0", f".include {ROOT / 'benches/model/stage_noise.sp'}",
              ".control", "set num_threads=1"]
    low, high = NOISE_FREQUENCIES
    for mode in ("hr", "lp"):
        for side, level in (("pmos", 0.0), ("nmos", front[mode].vring_v)):
            lines += [f"alterparam vring = {front[mode].vring_v:.6g}", f"alterparam vin = {level:.6g}", "reset",
                      "op", f"let {mode}_{side}_a = abs(i(vhold))", f"echo \"{mode}_{side}_a = $&{mode}_{side}_a\"",
                      f"noise v(out, hold) vhold dec 5 {low:g} {high:g}", "setplot previous",
                      f"wrdata stage_{mode}_{side}.txt onoise_spectrum", "setplot previous"]
    lines += [".endc", ".end"]
    return write(corner.folder / "stage_noise.sp", lines)


def fit_white_flicker(frequency, density):
    """Least squares of S(f) = white + flicker / f on a current density (A/rtHz), relative weights."""
    power = density ** 2
    design = np.column_stack([np.ones_like(frequency), 1.0 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)
    if not (white > 0 and flicker >= 0):
        raise ModelError(f"stage noise does not fit white plus flicker (white {white:.3g}, flicker {flicker:.3g})")
    return white, flicker


def read_stage_noise(corner, text):
    names = [f"{mode}_{side}_a" for mode in ("hr", "lp") for side in ("pmos", "nmos")]
    values = figures(text, names)
    result = {}
    for mode in ("hr", "lp"):
        white = flicker = current = 0.0
        for side in ("pmos", "nmos"):
            frequency, density = read_columns(corner.folder / f"stage_{mode}_{side}.txt", 1)
            part_white, part_flicker = fit_white_flicker(frequency, density[:, 0])
            amperes = values[f"{mode}_{side}_a"]
            if not amperes > 0:
                raise ModelError(f"no current in the {side} of the ring stage in {mode}")
            # the two devices take turns, so each contributes half the time
            white += part_white / amperes ** 2 / 2
            flicker += part_flicker / amperes ** 2 / 2
            current += amperes / 2
        result[mode] = StageNoise(mode, white * current ** 2, flicker * current ** 2, current)
    return result


# print step of the tuning runs, which ngspice also takes as the largest time step
STEP = {"hr": 0.2e-9, "lp": 2e-9}

# a staircase's largest step is at most this share of the ring's rest period
STEPS_A_PERIOD = 200


def tuning_deck(corner, mode, name, times, gates, stop, step=None):
    """Ring P timed while its gate follows a staircase with 1 ns edges."""
    corners = []
    for index, (start, level) in enumerate(zip(times, gates)):
        corners.append(f"{start + 1e-9 if index else 0:.6g} {level:.6g}")
        end = times[index + 1] if index + 1 < len(times) else stop
        corners.append(f"{end:.6g} {level:.6g}")

    step = STEP[mode] if step is None else step
    lines = deck_head(corner, f"model: tuning curve of ring P, {mode.upper()}",
                      "spice/vcoadc.sp", "spice/shifter_load.sp", "spice/vcoadc_analog.sp")
    lines += [f".param hr={1 if mode == 'hr' else 0}",
              f"vgp gp 0 pwl({' '.join(corners)})",
              f".include {ROOT / 'benches/model/tuning.sp'}",
              ".control", "set num_threads=1",
              "save " + " ".join(TAPS) + " v(vrp)",
              f"tran {step:.4g} {stop:.6g}",
              f"wrdata {name}.txt " + " ".join(TAPS) + " v(vrp)",
              "rusage totiter tranpoints",
              ".endc", ".end"]
    return write(corner.folder / f"{name}.sp", lines)


def read_staircase(corner, name, times, leads, stop):
    """Ring P's frequency on every step, from the step's start plus its lead to the next step."""
    time_axis, columns = read_columns(corner.folder / f"{name}.txt", 22)
    if time_axis[-1] < stop * 0.999:
        raise ModelError(f"{name}: the run ended at {time_axis[-1]:.4g} s of {stop:.4g} s")
    ends = list(times[1:]) + [stop]
    return np.array([period_frequency(time_axis, columns[:, :21].T, columns[:, 21], start + lead, end)
                     for start, lead, end in zip(times, leads, ends)])


def probe_frequency(corner, mode, name, level, stop, attempts):
    """Frequency at one gate level from a run of its own, made three times longer while it shows too few periods."""
    seconds = 0.0
    for attempt in range(attempts):
        deck = tuning_deck(corner, mode, name, [0.0], [level], stop)
        seconds += run_ngspice(deck, corner.folder)[1]
        try:
            return read_staircase(corner, name, [0.0], [stop / 3], stop)[0], seconds
        except ModelError:
            if attempt + 1 == attempts:
                raise
            stop *= 3


def run_tuning(corner, mode, bias):
    """A probe at the bias level, then a staircase that gives every step its settling time and
    1.3 of its periods, the periods below the bias level bounded by bottom_period."""
    sweep = SWEEPS[mode]
    rest, seconds = probe_frequency(corner, mode, f"rest_{mode}", bias, sweep["rest_stop"], PROBE_ATTEMPTS)

    gates = bias + np.linspace(-sweep["half_span"], sweep["half_span"], sweep["points"])[::-1]
    depth = np.clip((bias - gates) / sweep["half_span"], 0, 1)
    periods = np.exp(depth * np.log(sweep["bottom_period"])) / rest
    leads = sweep["settle"] + sweep["settle_periods"] * periods
    leads[0] += 1.5 / rest
    lengths = leads + sweep["step_periods"] * periods
    times = np.concatenate([[0.0], np.cumsum(lengths)[:-1]])
    stop = float(np.sum(lengths))
    # The HR rings run near their LP frequency where the HR gate settles low
    # (slow corner), so the staircase's step follows the rest period there
    # instead of holding every HR run to 0.2 ns.
    step = max(STEP[mode], 1 / rest / STEPS_A_PERIOD)
    deck = tuning_deck(corner, mode, f"tuning_{mode}", times, gates, stop, step)
    seconds += run_ngspice(deck, corner.folder)[1]

    # Steps at the bottom where the ring ran slower than the bound are left
    # out, and the curve ends above them. A failed step above a good one fails.
    time_axis, columns = read_columns(corner.folder / f"tuning_{mode}.txt", 22)
    if time_axis[-1] < stop * 0.999:
        raise ModelError(f"tuning_{mode}: the run ended at {time_axis[-1]:.4g} s of {stop:.4g} s")
    ends = list(times[1:]) + [stop]
    frequency = []
    for start, lead, end in zip(times, leads, ends):
        try:
            frequency.append(period_frequency(time_axis, columns[:, :21].T, columns[:, 21], start + lead, end))
        except ModelError:
            if len(frequency) < MIN_POINTS:
                raise
            break
    gates = gates[:len(frequency)]
    return TuningCurve(gates[::-1], np.array(frequency)[::-1], mode=mode, source=f"tuning_{mode}"), rest, seconds


@dataclasses.dataclass
class BlockResults:
    corner: str
    front: dict
    stage: dict
    curves: dict
    rest: dict
    seconds: dict
    level: str = "settled"

    def gate(self, mode):
        """Gate level about which the curve was swept, settled or as just after SETTLE falls."""
        return sweep_centre(self.front[mode], self.level)


def sweep_centre(front, level):
    return front.gate_v if level == "settled" else front.bias_v


def simulate(corner, modes=("hr", "lp"), stage_noise=True, jobs=2, level="settled", front_at_bias=False):
    """Front end first (it sets the sweep centres and the ring supplies), then the rest two at a time.

    level "settled" centres the sweeps on the gate level that the follower's
    gate current leaves across the pseudo-resistor, and "bias" on the bias
    level itself, which the gates hold for milliseconds after SETTLE falls.
    front_at_bias also holds the front end there, so that the ring supply
    behind the stage noise is the one at the bias level."""
    if level not in ("settled", "bias"):
        raise ModelError(f"unknown gate level {level!r}")
    seconds = {}
    front = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {mode: pool.submit(front_end, corner, mode, front_at_bias) for mode in ("hr", "lp")}
        for mode, run in runs.items():
            front[mode], seconds[f"frontend_{mode}"] = run.result()

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        tuning = {mode: pool.submit(run_tuning, corner, mode, sweep_centre(front[mode], level)) for mode in modes}
        if stage_noise:
            stage_job = pool.submit(run_ngspice, stage_noise_deck(corner, front), corner.folder)
        curves = {}
        rest = {}
        for mode in modes:
            curves[mode], rest[mode], seconds[f"tuning_{mode}"] = tuning[mode].result()
        stage = {}
        if stage_noise:
            stage_text, seconds["stage_noise"] = stage_job.result()
            stage = read_stage_noise(corner, stage_text)
    return BlockResults(corner.name, front, stage, curves, rest, seconds, level)
