import re
import sys
import types

import numpy as np
import pytest

from vcoadc import agree, measure

VDDD = 1.2
PERIOD = agree.PERIOD
POINTS = 40


def record(codes, valid, vin, step_slot, points=POINTS):
    """A wrdata-like record of one clock period a slot: the code is set on the
    slot's rising edge and the input steps a quarter period into step_slot."""
    count = len(codes)
    time = np.linspace(0, count * PERIOD, count * points, endpoint=False)
    slot = np.minimum((time / PERIOD).astype(int), count - 1)
    phase = (time / PERIOD) % 1.0
    waves = {"time": time, "v(clk)": np.where(phase < 0.5, VDDD, 0.0)}
    word = np.asarray(codes)[slot] % 512
    for bit in range(9):
        waves[f"v(code{bit})"] = ((word >> bit) & 1) * VDDD
    waves["v(valid)"] = np.asarray(valid, dtype=float)[slot] * VDDD
    start = (step_slot + 0.25) * PERIOD
    level = np.where(time >= start, vin, 0.0)
    waves["v(vmp)"] = level / 2
    waves["v(vmn)"] = -level / 2
    return waves, start


# The first code whose two phase samples both follow the step is registered
# on the rising edge LATENCY + 2 slots after the step slot, and the window
# begins WAIT_CODES later.
FIRST = measure.LATENCY + 2 + agree.WAIT_CODES


def steady_case(code=7, clocks=16, vin=0.03, step_slot=6):
    """Old-input codes, two waited codes of 100, the window at `code`, and 50 after it."""
    count = step_slot + FIRST + clocks + 4
    codes = [-3] * (step_slot + FIRST - agree.WAIT_CODES)
    codes += [100] * agree.WAIT_CODES + [code] * clocks
    codes += [50] * (count - len(codes))
    return codes, [True] * count, vin, step_slot


def test_window_mean_known_answer():
    codes, valid, vin, step_slot = steady_case(code=-25, clocks=16)
    waves, start = record(codes, valid, vin, step_slot)
    assert agree.window_mean(waves, VDDD, vin, start, clocks=16) == pytest.approx(-25.0)


def test_window_mean_counts_exactly_the_window():
    # every code in the window is 4 except the last, which is 36, so the mean is 6
    codes, valid, vin, step_slot = steady_case(code=4, clocks=16)
    codes[step_slot + FIRST + 15] = 36
    waves, start = record(codes, valid, vin, step_slot)
    assert agree.window_mean(waves, VDDD, vin, start, clocks=16) == pytest.approx(6.0)


@pytest.mark.parametrize("step_slot", [5, 6])
def test_window_follows_the_step(step_slot):
    codes, valid, vin, _ = steady_case(code=10, clocks=16, step_slot=step_slot)
    waves, start = record(codes, valid, vin, step_slot)
    assert agree.window_mean(waves, VDDD, vin, start, clocks=16) == pytest.approx(10.0)


def test_short_record_fails():
    codes, valid, vin, step_slot = steady_case(clocks=16)
    waves, start = record(codes[:-8], valid[:-8], vin, step_slot)
    with pytest.raises(measure.MeasureError, match="of 16 codes"):
        agree.window_mean(waves, VDDD, vin, start, clocks=16)


def test_invalid_code_in_window_fails():
    codes, valid, vin, step_slot = steady_case(clocks=16)
    valid[step_slot + 8] = False
    waves, start = record(codes, valid, vin, step_slot)
    with pytest.raises(measure.MeasureError, match="VALID"):
        agree.window_mean(waves, VDDD, vin, start, clocks=16)


def test_undecided_bit_fails():
    codes, valid, vin, step_slot = steady_case(clocks=16)
    waves, start = record(codes, valid, vin, step_slot)
    middle = (waves["time"] > (step_slot + 9) * PERIOD) & (waves["time"] < (step_slot + 10) * PERIOD)
    waves["v(code3)"] = np.where(middle, VDDD / 2, waves["v(code3)"])
    with pytest.raises(measure.MeasureError, match="rails"):
        agree.window_mean(waves, VDDD, vin, start, clocks=16)


def test_wrong_input_level_fails():
    codes, valid, vin, step_slot = steady_case(clocks=16)
    waves, start = record(codes, valid, vin, step_slot)
    with pytest.raises(measure.MeasureError, match="input"):
        agree.window_mean(waves, VDDD, -vin, start, clocks=16)


def test_missing_code_column_fails():
    codes, valid, vin, step_slot = steady_case(clocks=16)
    waves, start = record(codes, valid, vin, step_slot)
    del waves["v(code5)"]
    with pytest.raises(measure.MeasureError, match="code5"):
        agree.window_mean(waves, VDDD, vin, start, clocks=16)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "agree.dat"
    path.write_text("time v(clk) v(valid)\n0 0 0\n1e-9 1.2 garbled\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_wrdata(path)


def test_error_known_answer():
    # span 80, worst error 2 at the third input
    transistor = [-40.0, -20.0, 0.5, 20.0, 40.0]
    model = [-39.0, -20.5, 2.5, 19.0, 40.0]
    assert agree.agree_error_pct(transistor, model) == pytest.approx(2.5)


@pytest.mark.parametrize("order", [1, -1])
def test_error_picks_the_worst_in_either_order(order):
    transistor = [-30.0, 0.0, 30.0][::order]
    model = [-29.0, -3.0, 30.5][::order]
    assert agree.agree_error_pct(transistor, model) == pytest.approx(5.0)


def test_error_counts_a_model_that_reads_low_or_high():
    transistor = [-30.0, 30.0]
    assert agree.agree_error_pct(transistor, [-33.0, 30.0]) == pytest.approx(5.0)
    assert agree.agree_error_pct(transistor, [-27.0, 30.0]) == pytest.approx(5.0)


def test_error_span_is_the_transistors():
    # the model's own span is twice as wide; the error is taken on the transistors' 60
    assert agree.agree_error_pct([-30.0, 30.0], [-60.0, 60.0]) == pytest.approx(50.0)


@pytest.mark.parametrize("transistor, model", [
    ([1.0, 1.0, 1.0], [1.0, 1.0, 1.0]),
    ([1.0, 2.0], [1.0]),
    ([1.0], [1.0]),
    ([1.0, float("nan")], [1.0, 2.0]),
])
def test_error_bad_means_fail(transistor, model):
    with pytest.raises(agree.AgreeError):
        agree.agree_error_pct(transistor, model)


def test_deck_has_every_field(tmp_path):
    text = agree.deck_text(0.03, tmp_path / "header.spice", tmp_path / "cells.spice",
                           template=agree.DECKS["whole"], circuit="whole")
    assert "{" + "vin}" not in text and "{root}" not in text
    assert ".param vin = 0.03" in text
    assert f"tran 5n {agree.stop_time(circuit='whole'):.9g}" in text


def test_template_without_a_field_fails(tmp_path):
    template = tmp_path / "agree.sp"
    template.write_text("title\n.include {header}\n")
    with pytest.raises(agree.AgreeError, match="netlist"):
        agree.deck_text(0.0, "h", "n", template=template)


def test_record_covers_the_window():
    # the stop time leaves at least one falling edge after the last code's rising edge
    last_rise = agree.RELEASE + (agree.STEP_CLOCKS + measure.LATENCY + 1 + agree.WAIT_CODES
                                 + agree.CLOCKS) * PERIOD
    assert agree.stop_time(circuit="whole") - last_rise > PERIOD / 2


def test_command_without_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDD"):
        monkeypatch.delenv(key, raising=False)
    assert agree.main([]) != 0
    assert "not set" in capsys.readouterr().err


class FakeModel:
    class ModelError(Exception):
        pass

    def __init__(self, fail=False):
        self.fail = fail
        self.folders = []
        self.leads = []

    def lp_blocks(self, folder):
        self.folders.append(folder)
        if self.fail:
            raise self.ModelError("no tuning curve")
        return "blocks"

    def mean_code(self, blocks, v_mic_diff, mode="lp", clocks=128, lead=0.0):
        assert blocks == "blocks" and mode == "lp"
        self.leads.append(lead)
        return 1000 * v_mic_diff + clocks


def test_model_means_asks_once_for_blocks(monkeypatch, tmp_path):
    fake = FakeModel()
    monkeypatch.setitem(sys.modules, "model", fake)
    assert agree.model_means([-0.03, 0.03], tmp_path) == pytest.approx([98.0, 158.0])
    assert fake.folders == [tmp_path]
    assert fake.leads == [agree.record_lead()] * 2


def test_record_lead_is_the_benchs():
    # step at 50 ns + 8.5 clocks, its first phase sample at 9.5 clocks, two codes waited
    assert agree.record_lead() == pytest.approx((11.5 - 8.5) * PERIOD - 50e-9, rel=1e-9)
    edges = agree.clock_edges(agree.stop_time())
    assert edges[agree.first_code(edges, agree.step_time())] - agree.step_time() == pytest.approx(agree.record_lead())


def test_model_failure_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "model", FakeModel(fail=True))
    with pytest.raises(agree.AgreeError, match="tuning curve"):
        agree.model_means([0.0], tmp_path)


def test_model_without_mean_code_fails(monkeypatch, tmp_path):
    fake = FakeModel()
    monkeypatch.setitem(sys.modules, "model", types.SimpleNamespace(lp_blocks=fake.lp_blocks,
                                                                     ModelError=FakeModel.ModelError))
    with pytest.raises(agree.AgreeError, match="mean_code"):
        agree.model_means([0.0], tmp_path)


def test_error_line_in_log_fails(tmp_path):
    (tmp_path / "agree.log").write_text("Circuit: agree\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06\n")
    with pytest.raises(agree.AgreeError, match="Timestep too small"):
        agree.check_log(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(agree.AgreeError, match="no log"):
        agree.check_log(tmp_path)


def test_clean_log_passes(tmp_path):
    (tmp_path / "agree.log").write_text("Circuit: agree\nReducing trtol to 1\nTransient timepoints = 10\n")
    agree.check_log(tmp_path)


# Phases counted on the analog transistors

STEP = 2e-9
SUPPLY = 0.35


def ring_taps(time, frequency, start=0.0, edge=4e-9):
    """Taps of an ideal 21-stage ring: tap k switches k tap delays after tap 0,
    every half period, with alternating sense, on linear edges."""
    taps = []
    for index in range(21):
        position = (time * frequency + start - index / 42) % 1.0
        rising = np.clip(position / (edge * frequency), 0, 1)
        falling = np.clip((position - 0.5) / (edge * frequency), 0, 1)
        level = np.where(position < 0.5, rising, 1 - falling)
        if index % 2:
            level = 1 - level
        taps.append(level * SUPPLY)
    return taps


def phase_record(frequency_p, frequency_n, clocks, vin=0.03, step_slot=3):
    stop = (step_slot + 4 + agree.WAIT_CODES + clocks) * PERIOD
    time = np.arange(0, stop, STEP)
    waves = {"time": time, "v(vrp)": np.full(len(time), SUPPLY), "v(vrn)": np.full(len(time), SUPPLY)}
    for ring, frequency, start in (("p", frequency_p, 0.1), ("n", frequency_n, 0.6)):
        for index, tap in enumerate(ring_taps(time, frequency, start)):
            waves[f"v(t{ring}{index})"] = tap
    start = step_slot * PERIOD
    level = np.where(time >= start, vin, 0.0)
    waves["v(vmp)"] = level / 2
    waves["v(vmn)"] = -level / 2
    return waves, start


def test_phase_known_answer():
    # 0.5 MHz apart at a 1.28 MHz clock: 0.5 / 1.28 * 42 = 16.41 LSB a code
    waves, start = phase_record(2.5e6, 2.0e6, clocks=32)
    mean = agree.phase_window_mean(waves, 0.03, start, clocks=32)
    assert mean == pytest.approx(0.5 / 1.28 * 42, abs=2 / 32)


def test_phase_channel_order():
    waves, start = phase_record(2.0e6, 2.5e6, clocks=32)
    mean = agree.phase_window_mean(waves, 0.03, start, clocks=32)
    assert mean == pytest.approx(-0.5 / 1.28 * 42, abs=2 / 32)


def test_phase_count_of_one_ring():
    # a ring at 2.56 MHz advances two periods, 84 tap events, a clock
    waves, start = phase_record(2.56e6, 2.0e6, clocks=8)
    time = waves["time"]
    instants = agree.clock_edges(time[-1])[10:14]
    taps = [waves[f"v(tp{index})"] for index in range(21)]
    phase = agree.ring_phase(time, taps, waves["v(vrp)"], instants)
    assert np.diff(phase) == pytest.approx([84, 84, 84], abs=1)


def test_phase_codes_wrap_as_the_logic():
    # P gains 200 events a clock on N, past the window's 167, and reads 200 - 336
    phase_p = np.arange(5) * 300
    phase_n = np.arange(5) * 100
    assert list(agree.phase_codes(phase_p, phase_n)) == [-136] * 4
    assert list(agree.phase_codes(phase_n, phase_p)) == [136] * 4


def test_phase_codes_hold_what_a_mod_168_window_wraps():
    # 100 events a clock would read 100 - 168 in a window of half the size
    phase_p = np.arange(5) * 180
    phase_n = np.arange(5) * 80
    assert list(agree.phase_codes(phase_p, phase_n)) == [100] * 4
    assert list(agree.phase_codes(phase_n, phase_p)) == [-100] * 4
    assert agree.PHASES == 336


def test_phase_codes_window_edges():
    assert list(agree.phase_codes(np.array([0, 167]), np.array([0, 0]))) == [167]
    assert list(agree.phase_codes(np.array([0, 168]), np.array([0, 0]))) == [-168]
    assert list(agree.phase_codes(np.array([0, 0]), np.array([0, 169]))) == [167]
    # a ring phase beyond eight periods folds as the counters do
    assert list(agree.phase_codes(np.array([330, 340]), np.array([0, 0]))) == [10]


def test_phase_window_follows_the_step():
    # the input steps at slot 3; the first code of the window opens on the
    # edge after the step plus WAIT_CODES
    edges = agree.clock_edges(20 * PERIOD)
    first = agree.first_code(edges, 3 * PERIOD)
    assert edges[first] == pytest.approx((3.5 + agree.WAIT_CODES) * PERIOD)


def test_phase_stuck_tap_fails():
    waves, start = phase_record(2.5e6, 2.0e6, clocks=16)
    waves["v(tn7)"] = np.full(len(waves["time"]), SUPPLY)
    with pytest.raises(measure.MeasureError, match="never reaches|switched"):
        agree.phase_window_mean(waves, 0.03, start, clocks=16)


def test_phase_tap_that_misses_events_fails():
    waves, start = phase_record(2.5e6, 2.0e6, clocks=16)
    late = waves["time"] > 8 * PERIOD
    waves["v(tp4)"] = np.where(late, 0.0, waves["v(tp4)"])
    with pytest.raises(measure.MeasureError, match="switched"):
        agree.phase_window_mean(waves, 0.03, start, clocks=16)


def test_phase_short_record_fails():
    waves, start = phase_record(2.5e6, 2.0e6, clocks=16)
    with pytest.raises(measure.MeasureError, match="of 32 codes"):
        agree.phase_window_mean(waves, 0.03, start, clocks=32)


def test_phase_missing_tap_fails():
    waves, start = phase_record(2.5e6, 2.0e6, clocks=16)
    del waves["v(tp20)"]
    with pytest.raises(measure.MeasureError, match="tp20"):
        agree.phase_window_mean(waves, 0.03, start, clocks=16)


def test_phase_wrong_input_fails():
    waves, start = phase_record(2.5e6, 2.0e6, clocks=16)
    with pytest.raises(measure.MeasureError, match="input"):
        agree.phase_window_mean(waves, -0.03, start, clocks=16)


def test_phase_garbled_time_fails():
    waves, start = phase_record(2.5e6, 2.0e6, clocks=16)
    waves["time"] = waves["time"].copy()
    waves["time"][100] = waves["time"][99]
    with pytest.raises(measure.MeasureError, match="time"):
        agree.phase_window_mean(waves, 0.03, start, clocks=16)


def test_phase_modulus_is_the_logic():
    # the decoder's phase modulus in the RTL, as a count of ring periods
    text = (agree.ROOT / "rtl" / "vcoadc_f2d.sv").read_text()
    match = re.search(r"localparam int PHASES\s*=\s*(\d+)\s*\*\s*PERIOD\s*;", text)
    assert match and int(match.group(1)) == agree.PERIOD_COUNTS


def test_analog_deck_has_every_field(tmp_path):
    text = agree.deck_text(0.03, tmp_path / "h", tmp_path / "n", template=agree.DECKS["analog"])
    for field in ("header", "netlist", "root", "vin", "tstep", "tstop"):
        assert "{" + field + "}" not in text
    assert ".param vin = 0.03" in text
    assert f"tran 2n {agree.stop_time(circuit='analog'):.9g}" in text


def test_analog_record_covers_the_window():
    edges = agree.clock_edges(agree.stop_time(circuit="analog"))
    first = agree.first_code(edges, agree.step_time())
    assert len(edges) >= first + agree.CLOCKS + 1
