import pytest

from vcoadc import samples


def write_runs(folder, logs):
    for index, text in enumerate(logs, start=1):
        run = folder / f"typ_sample_{index}"
        run.mkdir()
        (run / "run.log").write_text(text)


def test_known_mean_and_sigma(tmp_path):
    write_runs(tmp_path, [
        "Circuit: hold_mismatch\nhr_gate_offset_mv = -2\nlp_gate_offset_mv = 1e-3\n",
        "hr_gate_offset_mv = 9\nhr_gate_offset_mv = 4\nlp_gate_offset_mv = 3e-3\n",
        "hr_gate_offset_mv = 4.0E+00\nlp_gate_offset_mv = 2e-3\n",
    ])
    summary = samples.summarize(str(tmp_path), ["hr_gate_offset_mv", "lp_gate_offset_mv"])
    mean, sigma, count = summary["hr_gate_offset_mv"]
    assert count == 3
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(12 ** 0.5)
    mean, sigma, count = summary["lp_gate_offset_mv"]
    assert mean == pytest.approx(2e-3)
    assert sigma == pytest.approx(1e-3)


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, ["hr_gate_offset_mv = 1\n", "hr_drop_p_mv = 1\n"])
    with pytest.raises(samples.SampleError, match="no figure hr_gate_offset_mv"):
        samples.summarize(str(tmp_path), ["hr_gate_offset_mv"])


def test_garbled_value_fails(tmp_path):
    write_runs(tmp_path, ["hr_gate_offset_mv = 1\n", "hr_gate_offset_mv = 1.2.3\n"])
    with pytest.raises(samples.SampleError, match="not a number"):
        samples.summarize(str(tmp_path), ["hr_gate_offset_mv"])


def test_single_run_fails(tmp_path):
    write_runs(tmp_path, ["hr_gate_offset_mv = 1\n"])
    assert samples.main([str(tmp_path), "hr_gate_offset_mv"]) == 1
