"""Command bench: block simulations at one corner, then the model's SNDR figures."""

import argparse
import json
import math
import sys
import time

import numpy as np

from model import converter, spectrum
from model.curves import ModelError, TuningCurve
from model.spice import TRANSITIONS, BlockResults, Corner, FrontEnd, StageNoise, simulate

TONE_HZ = 1e3
LP_AMPLITUDE = 25e-3
# 250 ms in both modes. The 4 Hz bins end the DC lobe below the band's 20 Hz
# edge and keep the tone's lobe within 20 Hz of 1 kHz, and the tone falls on
# a whole bin, so it leaks nowhere.
RECORD = {"hr": 1280000, "lp": 320000}
# HR sweep, in dB of the code window's full scale
SWEEP_DB = np.arange(-40.0, 0.1, 2.0)
SEED = 1


def converters(blocks, mode, mismatch="n", ring_noise=True, front_noise=False):
    front = blocks.front[mode]
    return converter.build(mode, blocks.gate(mode), front.passband_gain, blocks.curves[mode], mismatch,
                           blocks.stage[mode].relative if ring_noise else None,
                           front.density if front_noise else None, highpass_hz=front.highpass_hz)


def front_rms(blocks, mode):
    """Rms noise of the front end at the differential microphone, from 20 Hz to the band edge, V."""
    return blocks.front[mode].band_noise(converter.BAND_LOW, converter.MODES[mode]["band"])


def with_front(result, model, rms):
    """The SNDR with the front end's in-band noise added, in code units at the bias slope.

    Added as a power, the term reads the same on every record, while a sampled
    1/f^2 noise spreads over a few low bins and scatters by about a dB."""
    other = result.other + (rms * converter.HALF / model.full_scale()) ** 2
    return spectrum.Sndr(10 * np.log10(result.signal / other), result.signal, other, result.tone_bin)


def tone_sndr(model, amplitude, seed=SEED, front=0.0):
    count = RECORD[model.mode]
    codes = model.run(lambda time: amplitude * np.sin(2 * np.pi * TONE_HZ * time), count, seed)
    return with_front(spectrum.sndr(codes, model.clock, model.band, TONE_HZ, model.band_low), model, front)


def hr_sweep(model, front):
    """SNDR over the amplitude sweep with the front end's noise and without it, up to the
    signal's half of the code window or the measured curve."""
    full = model.full_scale()
    # Sound present when SETTLE falls stays in the code as an offset of up to
    # its peak, and the rest offset adds to it, so a tone may use only half the
    # window less the offset bound before the code wraps.
    share = (converter.HALF / 2 - converter.MODES[model.mode]["offset_lsb"]) / converter.HALF
    ceiling = min(model.input_range(), share * full)
    amplitudes = [full * 10 ** (level / 20) for level in SWEEP_DB if full * 10 ** (level / 20) <= ceiling]
    if len(amplitudes) < 5:
        raise ModelError(f"the measured HR curve allows only {len(amplitudes)} sweep amplitudes")
    silent = [tone_sndr(model, amplitude) for amplitude in amplitudes]
    noisy = [with_front(result, model, front) for result in silent]
    return (np.array(amplitudes), np.array([result.sndr_db for result in noisy]),
            np.array([result.sndr_db for result in silent]), full)


def evaluate(blocks):
    """Every printed figure, and the sweeps and curves that the plots read."""
    figures = {}
    record = {"corner": blocks.corner, "sweeps": {}}
    fronts = {mode: front_rms(blocks, mode) for mode in ("hr", "lp")}

    # judged figures, with every noise source, and the same with the front end silent
    model = converters(blocks, "hr")
    amplitudes, sndr, silent, full = hr_sweep(model, fronts["hr"])
    peak = int(np.argmax(sndr))
    figures["hr_peak_sndr_db"] = sndr[peak]
    figures["hr_peak_amplitude_mv"] = amplitudes[peak] * 1e3
    figures["hr_peak_dbfs"] = 20 * math.log10(amplitudes[peak] / full)
    figures["hr_full_scale_mv"] = full * 1e3
    figures["hr_peak_sndr_silent_front_db"] = float(np.max(silent))
    record["sweeps"]["hr"] = {"amplitude_v": amplitudes.tolist(), "sndr_db": sndr.tolist()}
    record["sweeps"]["hr_silent_front"] = {"amplitude_v": amplitudes.tolist(), "sndr_db": silent.tolist()}

    lp = converters(blocks, "lp")
    lp_silent = tone_sndr(lp, LP_AMPLITUDE)
    figures["lp_sndr_db"] = with_front(lp_silent, lp, fronts["lp"]).sndr_db
    figures["lp_sndr_silent_front_db"] = lp_silent.sndr_db

    # the same HR peak without ring noise or without the mismatch bounds, to split its terms
    peak_amplitude = figures["hr_peak_amplitude_mv"] / 1e3
    figures["hr_peak_sndr_quiet_db"] = tone_sndr(converters(blocks, "hr", ring_noise=False), peak_amplitude,
                                                 front=fronts["hr"]).sndr_db
    figures["hr_peak_sndr_matched_db"] = tone_sndr(converters(blocks, "hr", mismatch=None), peak_amplitude,
                                                   front=fronts["hr"]).sndr_db
    figures["lp_sndr_quiet_db"] = tone_sndr(converters(blocks, "lp", ring_noise=False), LP_AMPLITUDE,
                                            front=fronts["lp"]).sndr_db

    # cross-check of the added term: the front end's noise as one sampled record
    figures["hr_peak_sndr_sampled_front_db"] = tone_sndr(converters(blocks, "hr", front_noise=True),
                                                         peak_amplitude).sndr_db
    figures["lp_sndr_sampled_front_db"] = tone_sndr(converters(blocks, "lp", front_noise=True), LP_AMPLITUDE).sndr_db

    for mode in ("hr", "lp"):
        curve = blocks.curves[mode]
        front = blocks.front[mode]
        gate = blocks.gate(mode)
        rest = float(curve(gate))
        figures[f"{mode}_bias_v"] = gate
        figures[f"{mode}_rest_mhz"] = rest / 1e6
        figures[f"{mode}_gain_mhz_per_v"] = float(curve.gain(gate)) / 1e6
        figures[f"{mode}_mic_gain"] = front.mic_gain
        figures[f"{mode}_highpass_hz"] = front.highpass_hz
        figures[f"{mode}_gate_conductance_ps"] = front.gate_conductance_s * 1e12
        figures[f"{mode}_gate_capacitance_pf"] = front.gate_capacitance_f * 1e12
        figures[f"{mode}_fit_residual_ppm"] = float(np.max(np.abs(curve.residual / curve.frequency))) * 1e6
        figures[f"{mode}_fe_noise_1k_nv"] = float(front.density(1e3)) * 1e9
        figures[f"{mode}_fe_noise_band_uv"] = fronts[mode] * 1e6
        # ring phase noise at 1 MHz offset, L = S_f / (2 fm^2), an estimate from one stage's .noise
        offset = 1e6
        figures[f"{mode}_ring_pn_1mhz_dbc_est"] = 10 * math.log10(rest ** 2 * blocks.stage[mode].relative(offset) / (2 * offset ** 2))
        stage = blocks.stage[mode]
        figures[f"{mode}_ring_fm_corner_khz_est"] = stage.flicker / stage.white / TRANSITIONS / 1e3
    record["figures"] = figures
    record["blocks"] = to_dict(blocks)
    return figures, record


def to_dict(blocks):
    return {
        "corner": blocks.corner,
        "level": blocks.level,
        "front": {mode: {"gate_v": front.gate_v, "vring_v": front.vring_v, "bias_v": front.bias_v,
                         "mic_gain": front.mic_gain, "noise_frequency_hz": front.noise_frequency.tolist(),
                         "noise_density_v": front.noise_density.tolist(),
                         "gate_conductance_s": front.gate_conductance_s,
                         "gate_capacitance_f": front.gate_capacitance_f} for mode, front in blocks.front.items()},
        "stage": {mode: {"white_a2": stage.white, "flicker_a2": stage.flicker, "current_a": stage.current}
                  for mode, stage in blocks.stage.items()},
        "curves": {mode: curve.to_dict() for mode, curve in blocks.curves.items()},
        "rest_hz": blocks.rest,
        "seconds": blocks.seconds,
    }


def from_dict(data):
    """Block results back from a bench's model.json; anything missing or garbled raises."""
    try:
        front = {mode: FrontEnd(mode, item["gate_v"], item["vring_v"], item["bias_v"], item["mic_gain"],
                                np.array(item["noise_frequency_hz"], float), np.array(item["noise_density_v"], float),
                                item["gate_conductance_s"], item["gate_capacitance_f"])
                 for mode, item in data["front"].items()}
        stage = {mode: StageNoise(mode, item["white_a2"], item["flicker_a2"], item["current_a"])
                 for mode, item in data["stage"].items()}
        curves = {mode: TuningCurve.from_dict(item) for mode, item in data["curves"].items()}
        blocks = BlockResults(data["corner"], front, stage, curves, data.get("rest_hz", {}), data.get("seconds", {}),
                              data.get("level", "settled"))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ModelError(f"garbled block results: {error!r}") from None
    for mode in ("hr", "lp"):
        if mode not in front or mode not in stage or mode not in curves:
            raise ModelError(f"block results without the {mode} mode")
    return blocks


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if not isinstance(data, dict) or "blocks" not in data:
        raise ModelError(f"{path} holds no block results")
    return data, from_dict(data["blocks"])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--level", choices=("settled", "bias"), default="settled",
                        help="gate level of both modes: settled across the pseudo-resistor, or the bias level")
    options = parser.parse_args(arguments)
    started = time.monotonic()
    try:
        corner = Corner.from_environment()
        blocks = simulate(corner, jobs=1, level=options.level, front_at_bias=options.level == "bias")
        simulated = time.monotonic() - started
        figures, record = evaluate(blocks)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures["model_simulation_s"] = simulated
    figures["model_total_s"] = time.monotonic() - started
    with open(corner.folder / "model.json", "w") as handle:
        json.dump(record, handle, indent=1)
    print(f"model: SNDR figures come from the Python model at corner {corner.name}, gates at the {options.level} level, in a band from "
          f"{converter.BAND_LOW:g} Hz, fed by the tuning curves "
          "of the extracted core with each tap loaded by its shifter inputs, one ring stage's .noise (ring phase noise, an estimate) "
          "and the front end's .op, .ac and .noise, whose in-band noise through the gate's high-pass is added to each "
          "record's noise power")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
