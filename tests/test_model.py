import json
import math
import types

import numpy as np
import pytest

import model
from model import bench, converter, spectrum, spice
from model.curves import ModelError, TuningCurve
from vcoadc import agree

HR_REST = 27.1234567e6
HR_GAIN = 80e6
LP_REST = 2.2345678e6
LP_GAIN = 60e6
BIAS = {"hr": 0.85, "lp": 0.5}
MIC_GAIN = 0.8
# a gate high-pass far below every tone and record here
CORNER = 1e-3


def linear(mode, half_span=None):
    half_span = half_span or (0.12 if mode == "hr" else 0.03)
    rest, gain = (HR_REST, HR_GAIN) if mode == "hr" else (LP_REST, LP_GAIN)
    return TuningCurve.linear(rest, gain, BIAS[mode], half_span, mode=mode)


def bent(mode="hr"):
    """A measured-looking curve: compressive, with second- and third-order terms."""
    gate = BIAS[mode] + np.linspace(-0.12, 0.12, 9)
    x = gate - BIAS[mode]
    return TuningCurve(gate, HR_REST + HR_GAIN * x - 60e6 * x ** 2 - 400e6 * x ** 3, mode=mode)


# first-order noise shaping

@pytest.mark.parametrize("mode", ["hr", "lp"])
def test_ideal_ring_meets_first_order_shaping(mode):
    # A first-order quantiser's noise is not white: it moves by up to 2 dB with
    # the amplitude and the start phase, so four amplitudes and two starts are
    # averaged.
    # curves wide enough for 0.8 of the full scale
    curve = linear(mode, half_span=0.12 if mode == "hr" else 0.036)
    ideal = converter.build(mode, BIAS[mode], MIC_GAIN, curve, mismatch=None, highpass_hz=CORNER)
    noise = []
    for fraction in (0.3, 0.5, 0.7, 0.8):
        amplitude = fraction * ideal.full_scale()
        for seed in (1, 2):
            codes = ideal.run(lambda time: amplitude * np.sin(2 * np.pi * 1e3 * time), bench.RECORD[mode], seed)
            result = spectrum.sndr(codes, ideal.clock, ideal.band, 1e3)
            assert result.signal == pytest.approx((fraction * converter.HALF) ** 2 / 2, rel=0.01)
            noise.append(result.other)
    theory = spectrum.shaped_noise_theory(ideal.clock, ideal.band)
    assert 10 * np.log10(np.mean(noise) / theory) == pytest.approx(0, abs=1.0)


def test_shaping_theory_numbers():
    # 2 x 1/12 x pi^2/3 x (2/256)^3 in HR
    assert spectrum.shaped_noise_theory(5.12e6, 20e3) == pytest.approx(2.616e-7, rel=1e-3)
    assert spectrum.shaped_noise_theory(5.12e6, 20e3, channels=1) == pytest.approx(1.308e-7, rel=1e-3)


# the logic's code convention

def test_codes_follow_the_logic():
    states_p = np.array([330, 4, 4, 200, 40])
    states_n = np.array([0, 3, 3, 3, 40])
    # advances P: 10, 0, 196, 176; N: 3, 0, 0, 37
    assert codes_from(states_p, states_n) == [7, 0, -140, 139]


def codes_from(states_p, states_n):
    return converter.codes_from_states(states_p, states_n).tolist()


def test_code_window_edges():
    assert codes_from(np.array([0, 167]), np.array([0, 0])) == [167]
    assert codes_from(np.array([0, 168]), np.array([0, 0])) == [-168]
    assert codes_from(np.array([0, 0]), np.array([0, 168])) == [-168]
    assert codes_from(np.array([0, 0]), np.array([0, 169])) == [167]


def test_codes_that_only_the_doubled_window_holds():
    # a mod-168 window would read these as -68, 68 and 0
    assert codes_from(np.array([0, 100]), np.array([0, 0])) == [100]
    assert codes_from(np.array([0, 0]), np.array([0, 100])) == [-100]
    assert codes_from(np.array([300, 132]), np.array([0, 0])) == [168 - 336]


def test_ring_phase_wraps_at_eight_periods():
    # 7.5 ring periods a clock: the phase steps by 315 mod 336
    ring = converter.Channel(TuningCurve.linear(7.5e6, 1e6, 0.5, 0.1), 0.5)
    gates = np.full(2 * 6 + 1, 0.5)
    states = converter.ring_states(ring, gates, 1e6, None, 0.01)
    assert states.max() < 336
    assert np.mod(np.diff(states), 336).tolist() == [315] * 6


def test_swapped_channels_flip_the_code():
    rng = np.random.default_rng(3)
    states_p = np.cumsum(rng.integers(0, 120, 200)) % 336
    states_n = np.cumsum(rng.integers(0, 120, 200)) % 336
    forward = converter.codes_from_states(states_p, states_n)
    backward = converter.codes_from_states(states_n, states_p)
    inside = forward != -168
    assert np.array_equal(backward[inside], -forward[inside])
    assert np.any(np.abs(forward) > 84)


@pytest.mark.parametrize("microphone", [0.02, -0.03])
def test_mean_code_known_answer(microphone):
    ideal = converter.build("lp", BIAS["lp"], MIC_GAIN, linear("lp"), mismatch=None, highpass_hz=CORNER)
    expected = converter.STATES * LP_GAIN * MIC_GAIN * microphone / 1.28e6
    assert ideal.mean_code(microphone) == pytest.approx(expected, abs=2 / 128)
    assert np.sign(ideal.mean_code(microphone)) == np.sign(microphone)


def test_mean_code_of_blocks():
    blocks = spice.BlockResults("typ", {"lp": front_end("lp")}, {}, {"lp": linear("lp")}, {}, {})
    assert model.mean_code(blocks, 0.02) > 10
    assert model.mean_code(blocks, -0.02) < -10


def test_mean_code_at_the_bias_level():
    # the same curve swept about a bias level 20 mV below the settled one
    front = spice.FrontEnd("lp", BIAS["lp"] + 0.02, 0.5, BIAS["lp"], MIC_GAIN, np.array([10.0, 1e3]),
                           np.array([1e-6, 3e-7]), *QUIET_GATE)
    curve = TuningCurve.linear(LP_REST, LP_GAIN, BIAS["lp"], 0.03, mode="lp")
    blocks = spice.BlockResults("typ", {"lp": front}, {}, {"lp": curve}, {}, {}, level="bias")
    expected = converter.STATES * LP_GAIN * MIC_GAIN * 0.05 / 1.28e6
    assert model.mean_code(blocks, 0.05) == pytest.approx(expected, abs=2 / 128)
    # about the settled level the gate would leave the curve's measured range
    blocks.level = "settled"
    with pytest.raises(ModelError):
        model.mean_code(blocks, 0.05)


# mismatch on either channel

def test_mismatch_on_either_channel():
    levels = []
    for side in ("p", "n"):
        bounded = converter.build("hr", BIAS["hr"], MIC_GAIN, bent(), mismatch=side, highpass_hz=CORNER)
        levels.append(bench.tone_sndr(bounded, 0.5 * bounded.full_scale()).sndr_db)
    assert levels[0] == pytest.approx(levels[1], abs=0.5)


def test_mismatch_offset_is_the_locked_bound():
    bounded = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr"), mismatch="n", highpass_hz=CORNER)
    assert bounded.mean_code(0.0, clocks=4096) == pytest.approx(-6, abs=0.05)
    bounded = converter.build("lp", BIAS["lp"], MIC_GAIN, linear("lp"), mismatch="p", highpass_hz=CORNER)
    assert bounded.mean_code(0.0, clocks=4096) == pytest.approx(8, abs=0.05)


def test_gain_mismatch_scales_about_the_bias():
    bounded = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr"), mismatch="n", highpass_hz=CORNER)
    assert bounded.n.frequency(BIAS["hr"] + 0.1) - bounded.n.frequency(BIAS["hr"]) == pytest.approx(1.03 * HR_GAIN * 0.1)


# SNDR measurement

def test_sndr_of_tone_and_white_noise():
    clock, band, count = 5.12e6, 20e3, 2 ** 16
    time = np.arange(count) / clock
    rng = np.random.default_rng(7)
    record = 10 * np.sin(2 * np.pi * 1e3 * time) + rng.normal(0, 0.5, count)
    expected = 10 * np.log10(50 / (0.25 * 2 * band / clock))
    assert spectrum.sndr(record, clock, band, 1e3).sndr_db == pytest.approx(expected, abs=0.3)


def test_sndr_of_tone_and_third_harmonic():
    clock, band, count = 1.28e6, 10e3, 2 ** 15
    time = np.arange(count) / clock
    record = 20 * np.sin(2 * np.pi * 1e3 * time) + 0.02 * np.sin(2 * np.pi * 3e3 * time)
    assert spectrum.sndr(record, clock, band, 1e3).sndr_db == pytest.approx(60, abs=0.1)


def test_sndr_counts_the_band_from_its_low_edge():
    # a 40 Hz tone 20 dB under the 1 kHz one counts from 20 Hz, not from 60 Hz
    clock, band, count = 1.28e6, 10e3, 320000
    time = np.arange(count) / clock
    rng = np.random.default_rng(3)
    hum = 10 * np.sin(2 * np.pi * 1e3 * time) + 1 * np.sin(2 * np.pi * 40 * time)
    record = hum + rng.normal(0, 1e-3, count)
    assert spectrum.sndr(record, clock, band, 1e3, low=20).sndr_db == pytest.approx(20, abs=0.1)
    assert spectrum.sndr(record, clock, band, 1e3, low=60).sndr_db > 60


def test_sndr_needs_a_record_that_reaches_the_low_edge():
    clock, count = 5.12e6, 2 ** 16
    record = np.sin(2 * np.pi * 1e3 * np.arange(count) / clock)
    with pytest.raises(ModelError):
        spectrum.sndr(record, clock, 20e3, 1e3, low=20)


def test_sndr_rejects_a_tone_outside_the_band():
    with pytest.raises(ModelError):
        spectrum.sndr(np.sin(np.arange(4096)), 1.28e6, 10e3, 20e3)


def test_coloured_noise_density():
    rng = np.random.default_rng(2)
    sequence = converter.coloured_noise(lambda f: np.full_like(f, 4e-6), 2 ** 16, 1e6, rng)
    assert np.var(sequence) == pytest.approx(4e-6 * 1e6 / 2, rel=0.03)


# tuning curves and simulation outputs

def test_curve_fit_and_range():
    curve = bent()
    assert curve(BIAS["hr"]) == pytest.approx(HR_REST, rel=1e-9)
    assert curve.gain(BIAS["hr"]) == pytest.approx(HR_GAIN, rel=1e-6)
    with pytest.raises(ModelError):
        curve(BIAS["hr"] + 0.13)
    with pytest.raises(ModelError):
        converter.build("hr", BIAS["hr"], MIC_GAIN, curve, highpass_hz=CORNER).mean_code(0.4)


@pytest.mark.parametrize("gate, frequency", [
    ([], []),
    ([0.1, 0.2, 0.3], [1e6, 2e6, 3e6]),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [1e6, 2e6, float("nan"), 4e6, 5e6]),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [1e6, 2e6, 1.5e6, 4e6, 5e6]),
    ([0.1, 0.3, 0.2, 0.4, 0.5], [1e6, 2e6, 3e6, 4e6, 5e6]),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [1e6, 2e6, 3e6, 4e6]),
])
def test_bad_tuning_curves_raise(gate, frequency):
    with pytest.raises(ModelError):
        TuningCurve(gate, frequency)


def test_garbled_curve_record_raises():
    with pytest.raises(ModelError):
        TuningCurve.from_dict({"gate_v": [0.1, 0.2]})


def test_period_frequency_known_answer():
    time = np.linspace(0, 400e-9, 20001)
    frequency = 27e6
    taps = np.array([0.3 + 0.3 * np.sin(2 * np.pi * (frequency * time - k / 42)) for k in range(21)])
    vring = np.full_like(time, 0.6)
    assert spice.period_frequency(time, taps, vring, 100e-9, 200e-9) == pytest.approx(frequency, rel=1e-5)
    with pytest.raises(ModelError):
        spice.period_frequency(time, taps, vring, 100e-9, 120e-9)


def test_simulation_output_missing_empty_or_garbled(tmp_path):
    with pytest.raises(ModelError):
        spice.read_columns(tmp_path / "absent.txt", 1)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ModelError):
        spice.read_columns(tmp_path / "empty.txt", 1)
    (tmp_path / "garbled.txt").write_text("1 2\n3 nonsense\n")
    with pytest.raises(ModelError):
        spice.read_columns(tmp_path / "garbled.txt", 1)
    (tmp_path / "short.txt").write_text("1 2 1 3\n2 2 2 3\n")
    with pytest.raises(ModelError):
        spice.read_columns(tmp_path / "short.txt", 3)
    (tmp_path / "good.txt").write_text("1 2 1 3\n2 4 2 5\n")
    scale, values = spice.read_columns(tmp_path / "good.txt", 2)
    assert scale.tolist() == [1, 2] and values.tolist() == [[2, 3], [4, 5]]


def test_figures_from_a_log():
    assert spice.figures("a = 1\nb = 2.5e-3\n", ["a", "b"]) == {"a": 1.0, "b": 2.5e-3}
    with pytest.raises(ModelError):
        spice.figures("a = 1\n", ["a", "b"])
    with pytest.raises(ModelError):
        spice.figures("a = 1x\nb = 2\n", ["a", "b"])
    with pytest.raises(ModelError):
        spice.figures("a = nan\nb = 2\n", ["a", "b"])


def test_white_and_flicker_fit():
    frequency = np.logspace(1, 7, 31)
    density = np.sqrt(1e-24 + 1e-20 / frequency)
    white, flicker = spice.fit_white_flicker(frequency, density)
    assert white == pytest.approx(1e-24, rel=1e-3)
    assert flicker == pytest.approx(1e-20, rel=1e-3)


# gate conductance and capacitance of a corner at CORNER
QUIET_GATE = (2 * math.pi * CORNER * 2e-12, 2e-12)


def front_end(mode, gate=QUIET_GATE):
    frequency = np.array([10.0, 1e3, 1e5])
    return spice.FrontEnd(mode, BIAS[mode], 0.5, 0.5, MIC_GAIN, frequency, np.array([1e-6, 3e-7, 1e-7]), *gate)


def test_block_record_round_trip_and_garbled(tmp_path):
    stage = spice.StageNoise("hr", 1e-24, 1e-20, 1e-5)
    blocks = spice.BlockResults("typ", {m: front_end(m) for m in ("hr", "lp")}, {"hr": stage, "lp": stage},
                                {"hr": linear("hr"), "lp": linear("lp")}, {}, {})
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"blocks": bench.to_dict(blocks)}))
    _, loaded = bench.load(path)
    assert loaded.curves["lp"](0.51) == pytest.approx(blocks.curves["lp"](0.51))
    assert loaded.front["hr"].density(1e3) == pytest.approx(3e-7)
    data = bench.to_dict(blocks)
    del data["stage"]["lp"]
    path.write_text(json.dumps({"blocks": data}))
    with pytest.raises(ModelError):
        bench.load(path)
    data = bench.to_dict(blocks)
    del data["front"]["hr"]["gate_conductance_s"]
    path.write_text(json.dumps({"blocks": data}))
    with pytest.raises(ModelError):
        bench.load(path)
    path.write_text("{\"blocks\": ")
    with pytest.raises(ModelError):
        bench.load(path)
    with pytest.raises(ModelError):
        bench.load(tmp_path / "absent.json")


def test_corner_needs_the_signoff_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError):
        spice.Corner.from_environment(tmp_path)


def test_white_ring_noise_known_answer():
    # white FM of S_f gives each channel a white code density of (42 / fs)^2 S_f
    density = 1e3
    noisy = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr"), mismatch=None,
                            ring_noise=lambda f: np.full_like(f, density / HR_REST ** 2), highpass_hz=CORNER)
    result = bench.tone_sndr(noisy, 0.5 * noisy.full_scale())
    expected = 2 * (converter.STATES / 5.12e6) ** 2 * density * 20e3
    assert 10 * np.log10(result.other / expected) == pytest.approx(0, abs=1.0)


def test_stage_flicker_enters_at_the_duty_factor():
    stage = spice.StageNoise("hr", white=1e-24, flicker=42e-20, current=1e-5)
    assert stage.relative(1e4) == pytest.approx((1e-24 + 1e-24) / 1e-10)


def test_front_noise_lowers_sndr():
    quiet = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr"), mismatch=None, highpass_hz=CORNER)
    noisy = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr"), mismatch=None,
                            front_noise=lambda f: np.full_like(f, 1e-6), highpass_hz=CORNER)
    amplitude = 0.5 * quiet.full_scale()
    # 1 uV/rtHz over 20 kHz is 141 uV rms against the tone's rms
    expected = 20 * math.log10(amplitude / math.sqrt(2) / (1e-6 * math.sqrt(20e3)))
    assert bench.tone_sndr(noisy, amplitude).sndr_db == pytest.approx(expected, abs=1.0)
    assert bench.tone_sndr(quiet, amplitude).sndr_db > expected + 20


def test_front_noise_counts_from_the_bands_low_edge():
    # S(f) = K^2 / f at the microphone holds K^2 ln(1000) from 20 Hz to 20 kHz,
    # 2.4 dB more than a band from 385 Hz would hold. It is flat below 20 Hz,
    # as behind the gate's high-pass.
    density = 1e-5
    noisy = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr"), mismatch=None,
                            front_noise=lambda f: density / np.sqrt(np.maximum(f, 20)), highpass_hz=CORNER)
    amplitude = 0.5 * noisy.full_scale()
    expected = 20 * math.log10(amplitude / math.sqrt(2) / (density * math.sqrt(math.log(1000))))
    assert bench.tone_sndr(noisy, amplitude).sndr_db == pytest.approx(expected, abs=1.0)


def front_with_flat_noise(density, corner):
    capacitance = 1.8e-12
    return spice.FrontEnd("hr", 0.85, 0.56, 0.85, 0.8, np.array([1.0, 1e7]), np.array([density, density]),
                          2 * math.pi * corner * capacitance, capacitance)


def test_band_noise_of_a_flat_density():
    # far above the corner the band holds d^2 (high - low)
    front = front_with_flat_noise(1e-7, 1e-3)
    assert front.band_noise(20, 20e3) == pytest.approx(1e-7 * math.sqrt(20e3 - 20), rel=1e-3)


def test_band_noise_through_the_highpass():
    # d^2 [f - fc atan(f / fc)] between the edges, with the corner at 1 kHz
    corner = 1e3
    front = front_with_flat_noise(1e-7, corner)
    expected = 1e-14 * ((20e3 - corner * math.atan(20)) - (20 - corner * math.atan(0.02)))
    assert front.band_noise(20, 20e3) == pytest.approx(math.sqrt(expected), rel=1e-3)


@pytest.mark.parametrize("low, high", [(0, 20e3), (20e3, 20), (-5, 10)])
def test_band_noise_needs_an_ordered_band(low, high):
    with pytest.raises(ModelError):
        front_with_flat_noise(1e-7, 1.0).band_noise(low, high)


def test_front_term_adds_its_power_in_code_units():
    quiet = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr"), mismatch=None, highpass_hz=CORNER)
    amplitude = 0.5 * quiet.full_scale()
    # 100 uV rms at the microphone against the tone's rms sets the SNDR
    expected = 20 * math.log10(amplitude / math.sqrt(2) / 100e-6)
    assert bench.tone_sndr(quiet, amplitude, front=100e-6).sndr_db == pytest.approx(expected, abs=0.2)
    assert bench.tone_sndr(quiet, amplitude).sndr_db > expected + 20


def test_front_term_matches_a_sampled_record():
    # a flat density behind a 30 Hz corner, added as a power and as sampled noise
    front = front_with_flat_noise(0.7e-6, 30.0)
    rms = front.band_noise(20, 20e3)
    sampled = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr"), mismatch=None,
                              front_noise=front.density, highpass_hz=front.highpass_hz)
    quiet = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr"), mismatch=None, highpass_hz=front.highpass_hz)
    amplitude = 0.5 * quiet.full_scale()
    added = bench.tone_sndr(quiet, amplitude, front=rms).sndr_db
    assert bench.tone_sndr(sampled, amplitude).sndr_db == pytest.approx(added, abs=0.5)


def test_sweep_reports_both_figures():
    model = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr"), mismatch=None, highpass_hz=CORNER)
    _, noisy, silent, _ = bench.hr_sweep(model, 100e-6)
    assert np.all(noisy < silent)
    assert np.argmax(noisy) > 0


def test_sweep_keeps_to_the_signals_half_of_the_window(monkeypatch):
    # a curve wide enough that the window, not the curve, bounds the sweep
    wide = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr", half_span=0.25), mismatch=None, highpass_hz=CORNER)
    monkeypatch.setattr(bench, "tone_sndr", lambda model, amplitude: spectrum.Sndr(0.0, 1.0, 1.0, 250))
    amplitudes, _, _, full = bench.hr_sweep(wide, 0.0)
    assert amplitudes.max() <= (84 - 6) / 168 * full
    assert amplitudes.max() > 0.3 * full
    # full scale is +-168 LSB at the bias slope
    assert full == pytest.approx(168 * 5.12e6 / 42 / (MIC_GAIN * HR_GAIN), rel=1e-6)


def test_sweep_keeps_to_the_measured_curve(monkeypatch):
    narrow = converter.build("hr", BIAS["hr"], MIC_GAIN, linear("hr", half_span=0.04), mismatch=None,
                             highpass_hz=CORNER)
    monkeypatch.setattr(bench, "tone_sndr", lambda model, amplitude: spectrum.Sndr(0.0, 1.0, 1.0, 250))
    amplitudes, _, _, full = bench.hr_sweep(narrow, 0.0)
    assert narrow.input_range() == pytest.approx(2 * 0.04 / MIC_GAIN)
    assert amplitudes.max() <= narrow.input_range() < (84 - 6) / 168 * full
    assert amplitudes.max() > 10 ** (-2 / 20) * narrow.input_range()


# the gate's high-pass

LP_CLOCK = 1.28e6
H3_TAU = 1.27e-3


def corner_of(tau):
    return 1 / (2 * math.pi * tau)


def test_highpass_step_decays_with_its_time_constant():
    rate = 2 * LP_CLOCK
    time = np.arange(257) / rate
    lead = 2e-6
    gate = converter.gate_highpass(np.full_like(time, 0.05), rate, corner_of(H3_TAU), onset=-lead)
    assert gate == pytest.approx(0.05 * np.exp(-(time + lead) / H3_TAU), rel=1e-9)
    negative = converter.gate_highpass(np.full_like(time, -0.05), rate, corner_of(H3_TAU), onset=-lead)
    assert negative == pytest.approx(-gate, rel=1e-12)


def test_highpass_follows_a_ramp():
    # a ramp of slope s settles to s * tau
    rate = 1e6
    time = np.arange(20001) / rate
    tau = 1e-3
    gate = converter.gate_highpass(3.0 * time, rate, corner_of(tau), onset=0.0)
    assert gate == pytest.approx(3.0 * tau * (1 - np.exp(-time / tau)), rel=1e-9, abs=1e-15)


def test_highpass_steady_tone_at_the_corner():
    # at the corner a tone keeps 1/sqrt(2) of its amplitude and leads by 45 degrees
    rate, count = 1e6, 10000
    time = np.arange(count + 1) / rate
    tone = np.sin(2 * np.pi * 1e3 * time)
    gate = converter.gate_highpass(tone, rate, 1e3)
    expected = np.sin(2 * np.pi * 1e3 * time + np.pi / 4) / np.sqrt(2)
    assert gate == pytest.approx(expected, abs=1e-9)
    assert converter.gate_highpass(tone, rate, 2e3) != pytest.approx(expected, abs=1e-3)


def test_highpass_steady_input_must_be_periodic():
    with pytest.raises(ModelError):
        converter.gate_highpass(np.linspace(0, 1, 101), 1e6, 10.0)
    with pytest.raises(ModelError):
        converter.gate_highpass(np.ones(101), 1e6, 10.0, onset=1e-6)


def step_ratio(tau, lead):
    curve = linear("lp")
    flat = converter.STATES * LP_GAIN * MIC_GAIN * 0.05 / LP_CLOCK
    decaying = converter.build("lp", BIAS["lp"], MIC_GAIN, curve, mismatch=None, highpass_hz=corner_of(tau))
    return decaying.mean_code(0.05, lead=lead) / flat


def test_step_through_the_gate_time_constant():
    # 1.27 ms loses 4 % of a step over the 128-clock record that starts as
    # long after the step as the agree bench's does
    lead = agree.record_lead()
    assert lead == pytest.approx(2.29375e-6, rel=1e-9)
    assert step_ratio(H3_TAU, lead) == pytest.approx(0.960, abs=0.001)
    assert step_ratio(H3_TAU, 0.0) == pytest.approx(0.9616, abs=0.001)
    assert step_ratio(H3_TAU / 2, lead) == pytest.approx(0.922, abs=0.001)
    assert step_ratio(H3_TAU, lead) * -1 == pytest.approx(-step_ratio(H3_TAU, lead))


def test_step_of_blocks_sees_the_front_ends_corner():
    # the corner and the gain above it come from the front end
    gate = (2e-12 / H3_TAU, 2e-12)
    blocks = spice.BlockResults("typ", {"lp": front_end("lp", gate)}, {}, {"lp": linear("lp")}, {}, {})
    front = blocks.front["lp"]
    assert front.highpass_hz == pytest.approx(corner_of(H3_TAU))
    assert front.passband_gain == pytest.approx(MIC_GAIN * math.hypot(1, corner_of(H3_TAU) / 1e3))
    flat = converter.STATES * LP_GAIN * front.passband_gain * 0.05 / LP_CLOCK
    assert model.mean_code(blocks, 0.05, lead=agree.record_lead()) / flat == pytest.approx(0.960, abs=0.001)
    assert model.mean_code(blocks, -0.05, lead=agree.record_lead()) / flat == pytest.approx(-0.960, abs=0.001)


def test_bench_converters_carry_the_corner():
    gate = (2e-12 / H3_TAU, 2e-12)
    stage = spice.StageNoise("lp", 1e-24, 1e-20, 1e-6)
    blocks = spice.BlockResults("typ", {"lp": front_end("lp", gate)}, {"lp": stage}, {"lp": linear("lp")}, {}, {})
    lp = bench.converters(blocks, "lp")
    assert lp.highpass_hz == pytest.approx(corner_of(H3_TAU))
    assert lp.mic_gain == pytest.approx(blocks.front["lp"].passband_gain)


@pytest.mark.parametrize("corner", [None, "fast", float("nan"), float("inf"), -10.0, 0.0])
def test_missing_or_garbled_corner_fails(corner):
    with pytest.raises(ModelError):
        converter.build("lp", BIAS["lp"], MIC_GAIN, linear("lp"), mismatch=None, highpass_hz=corner)


def test_build_without_a_corner_fails():
    with pytest.raises(TypeError):
        converter.build("lp", BIAS["lp"], MIC_GAIN, linear("lp"), mismatch=None)


@pytest.mark.parametrize("gate", [(None, 2e-12), (1e-12, "x"), (float("nan"), 2e-12), (1e-12, 0.0), (-1e-12, 2e-12)])
def test_garbled_gate_admittance_fails(gate):
    with pytest.raises(ModelError):
        front_end("lp", gate)


FRONT_LOG = """lp_gate_v = 0.5
lp_vring_v = 0.36
lp_bias_v = 0.48
lp_mic_gain = 0.8
lp_gate_conductance_s = 1.57e-09
lp_gate_capacitance_f = 2.0e-12
"""


def test_front_end_corner_from_its_log(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path)
    (tmp_path / "frontend_lp_noise.txt").write_text("10 1e-6\n1000 3e-7\n100000 1e-7\n")
    front = spice.read_front_end(corner, "lp", FRONT_LOG)
    assert front.highpass_hz == pytest.approx(1.57e-9 / (2 * math.pi * 2e-12))
    for garbled in ("lp_gate_conductance_s = nan", "lp_gate_conductance_s = -1.57e-09", ""):
        text = FRONT_LOG.replace("lp_gate_conductance_s = 1.57e-09", garbled)
        with pytest.raises(ModelError):
            spice.read_front_end(corner, "lp", text)
    with pytest.raises(ModelError):
        spice.read_front_end(corner, "lp", FRONT_LOG.replace("lp_gate_capacitance_f = 2.0e-12\n", ""))


def test_front_end_deck_probes_the_gate_admittance(tmp_path):
    corner = spice.Corner("typ", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text = spice.front_end_deck(corner, "lp", 0.5).read_text()
    assert "Iprobe_p 0 gate_p dc 0 ac 0" in text and "Iprobe_n gate_n 0 dc 0 ac 0" in text
    assert text.index("alter @vin[acmag] = 0") < text.index("lp_gate_conductance_s") < text.index("noise v(")
    assert text.index("alter @vin[acmag] = 1") < text.index("noise v(")
    assert "- 1e-12" in text and "Rhold_p level gate_p 1e+12" in text


def fake_front_end(monkeypatch, tmp_path, settles_at):
    """front_end with the ngspice runs replaced: the gate settles where settles_at(held) puts it."""
    corner = spice.Corner("typ", tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    held = []
    monkeypatch.setattr(spice, "settled_level", lambda corner, mode: (0.8390, 0.87, 1.0))
    monkeypatch.setattr(spice, "front_end_deck", lambda corner, mode, level, hold_ohm=None: held.append(level) or level)
    monkeypatch.setattr(spice, "run_ngspice", lambda level, folder: (level, 1.0))
    monkeypatch.setattr(spice, "read_front_end", lambda corner, mode, level: spice.FrontEnd(
        mode, settles_at(level), 0.55, 0.87, 0.8, np.array([1e3]), np.array([1e-7]), 30e-12, 1.83e-12))
    return corner, held


def test_front_end_holds_again_at_the_extracted_level(monkeypatch, tmp_path):
    corner, held = fake_front_end(monkeypatch, tmp_path, lambda level: 0.8274 + 0.01 * (level - 0.8274))
    front, seconds = spice.front_end(corner, "hr")
    assert len(held) == 2
    assert held[0] == 0.8390 and held[1] == pytest.approx(0.8274, abs=2e-4)
    assert front.gate_v == pytest.approx(0.8274, abs=2e-4)
    assert seconds == 3.0


def test_front_end_that_keeps_moving_fails(monkeypatch, tmp_path):
    corner, held = fake_front_end(monkeypatch, tmp_path, lambda level: level - 0.02)
    with pytest.raises(ModelError, match="10 mV or more"):
        spice.front_end(corner, "hr")
    assert len(held) == spice.HOLD_ATTEMPTS


def test_front_end_at_the_bias_level_is_not_moved(monkeypatch, tmp_path):
    corner, held = fake_front_end(monkeypatch, tmp_path, lambda level: level - 0.012)
    with pytest.raises(ModelError, match="10 mV or more"):
        spice.front_end(corner, "hr", at_bias=True)
    assert held == [0.87]
