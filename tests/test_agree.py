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
    word = np.asarray(codes)[slot] % 256
    for bit in range(8):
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
    text = agree.deck_text(0.03, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "{" + "vin}" not in text and "{root}" not in text
    assert ".param vin = 0.03" in text
    assert f"tran 5n {agree.stop_time():.9g}" in text


def test_template_without_a_field_fails(tmp_path):
    template = tmp_path / "agree.sp"
    template.write_text("title\n.include {header}\n")
    with pytest.raises(agree.AgreeError, match="netlist"):
        agree.deck_text(0.0, "h", "n", template=template)


def test_record_covers_the_window():
    # the stop time leaves at least one falling edge after the last code's rising edge
    last_rise = agree.RELEASE + (agree.STEP_CLOCKS + measure.LATENCY + 1 + agree.WAIT_CODES
                                 + agree.CLOCKS) * PERIOD
    assert agree.stop_time() - last_rise > PERIOD / 2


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

    def lp_blocks(self, folder):
        self.folders.append(folder)
        if self.fail:
            raise self.ModelError("no tuning curve")
        return "blocks"

    def mean_code(self, blocks, v_mic_diff, mode="lp", clocks=128):
        assert blocks == "blocks" and mode == "lp"
        return 1000 * v_mic_diff + clocks


def test_model_means_asks_once_for_blocks(monkeypatch, tmp_path):
    fake = FakeModel()
    monkeypatch.setitem(sys.modules, "model", fake)
    assert agree.model_means([-0.03, 0.03], tmp_path) == pytest.approx([98.0, 158.0])
    assert fake.folders == [tmp_path]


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
