import pytest

from vcoadc import tuning


def test_figures_known_answer():
    text = "t_first = 1e-6\nf_mhz = 2.07\ni_ua = 1.53\n"
    assert tuning.parse_figures(text, ["f_mhz", "i_ua"]) == {"f_mhz": 2.07, "i_ua": 1.53}


def test_figures_keep_their_names_in_either_order():
    text = "i_ua = 40.5\nf_mhz = 25.4\n"
    figures = tuning.parse_figures(text, ["f_mhz", "i_ua"])
    assert figures["f_mhz"] == 25.4
    assert figures["i_ua"] == 40.5


def test_missing_figure_fails():
    with pytest.raises(tuning.TuningError):
        tuning.parse_figures("f_mhz = 2.0\n", ["f_mhz", "i_ua"])


def test_empty_value_from_a_failed_measure_fails():
    with pytest.raises(tuning.TuningError):
        tuning.parse_figures("f_mhz = \ni_ua = 1.5\n", ["f_mhz", "i_ua"])


def test_garbled_value_fails():
    with pytest.raises(tuning.TuningError):
        tuning.parse_figures("f_mhz = 2.0x\ni_ua = 1.5\n", ["f_mhz", "i_ua"])
