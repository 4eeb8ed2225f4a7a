"""Behavioural model of the VCO-ADC, driven by block simulations at each corner."""

from model.converter import build
from model.curves import ModelError, TuningCurve
from model.spice import Corner, simulate


def lp_blocks(folder, level="bias"):
    """LP tuning curve and front end at the corner that the SIGNOFF_* environment names, run in folder.

    A DC step is applied within microseconds of SETTLE falling, long before
    the gates drift by the pseudo-resistor's drop, so the curve is swept about
    the bias level by default."""
    return simulate(Corner.from_environment(folder), modes=("lp",), stage_noise=False, jobs=1, level=level)


def mean_code(blocks, v_mic_diff, mode="lp", clocks=128, seed=1, lead=0.0):
    """Mean code over clocks for a DC differential microphone step, nominal channels, no noise.

    The step arrives lead seconds before the record's first phase sample and
    decays through the gate's high-pass from then on. The gates sit at the
    level the curve was swept about, plus the step. A positive input speeds up
    ring P and gives a positive code, as in the logic."""
    front = blocks.front[mode]
    converter = build(mode, blocks.gate(mode), front.passband_gain, blocks.curves[mode], mismatch=None,
                      highpass_hz=front.highpass_hz)
    return converter.mean_code(v_mic_diff, clocks, seed, lead)
