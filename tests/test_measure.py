import numpy as np
import pytest

from vcoadc import measure

VDDD = 1.2
PERIOD = 1 / 1.28e6
BITS = 9


def record(codes, valid, source, mode=None, ramp=0.0, points=20):
    """A wrdata-like record: one clock period a slot, the code set on its rising edge
    and the input a quarter period later."""
    count = len(codes)
    time = np.linspace(0, count * PERIOD, count * points, endpoint=False)
    slot = np.minimum((time / PERIOD).astype(int), count - 1)
    input_slot = np.clip(((time - PERIOD / 4) / PERIOD).astype(int), 0, count - 1)
    phase = (time / PERIOD) % 1.0
    waves = {"time": time, "v(clk)": np.where(phase < 0.5, VDDD, 0.0)}
    word = np.asarray(codes)[slot] % 2 ** BITS
    for bit in range(BITS):
        waves[f"v(code{bit})"] = ((word >> bit) & 1) * VDDD
    waves["v(valid)"] = np.asarray(valid, dtype=float)[slot] * VDDD
    waves["v(vmp)"] = np.asarray(source, dtype=float)[input_slot] / 2
    waves["v(vmn)"] = -np.asarray(source, dtype=float)[input_slot] / 2
    waves["v(vdda)"] = np.clip((time - ramp) / 1e-6, 0, 1) * 1.2
    if mode is not None:
        waves["v(mode)"] = np.asarray(mode, dtype=float)[slot] * VDDD
    return waves


def write(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def lp_case(low_code, high_code, invalid=5, length=12):
    """Codes that follow the input with the decoder's latency, with one code between levels."""
    lag = measure.LATENCY + 1
    source = [0.0] * invalid + [-0.01] * length + [0.01] * length
    codes = [0] * (invalid + lag) + [low_code] * length + [(low_code + high_code) // 2] + [high_code] * (length - lag - 1)
    valid = [False] * invalid + [True] * (2 * length)
    return codes, valid, source


def test_step_known_answer():
    codes, valid, source = lp_case(-7, 5)
    figures = measure.system_figures(record(codes, valid, source), VDDD, "lp")
    assert figures["lp_step_lsb"] == pytest.approx(12.0)
    assert figures["lp_glitches"] == 0


def test_step_sign_follows_the_input():
    codes, valid, source = lp_case(5, -7)
    figures = measure.system_figures(record(codes, valid, source), VDDD, "lp")
    assert figures["lp_step_lsb"] == pytest.approx(-12.0)


def test_window_ends_decode_as_twos_complement():
    codes, valid, source = lp_case(-168, 167)
    figures = measure.system_figures(record(codes, valid, source), VDDD, "hr")
    assert figures["hr_step_lsb"] == pytest.approx(335.0)


@pytest.mark.parametrize("low, high", [(-168, -129), (-128, 127), (128, 167), (-100, 100)])
def test_codes_past_eight_bits(low, high):
    codes, valid, source = lp_case(low, high)
    instants, code, valid, source = measure.sample_codes(record(codes, valid, source), VDDD)
    assert set(code[valid & np.isfinite(source)]) >= {low, high}
    assert np.all((code >= -168) & (code <= 167))


def test_startup_counts_from_the_ramp():
    codes, valid, source = lp_case(0, 4, invalid=8)
    ramp = 1e-6
    figures = measure.system_figures(record(codes, valid, source, ramp=ramp), VDDD, "lp")
    first = 8.5 * PERIOD
    assert figures["startup_us"] == pytest.approx((first - ramp - 0.1e-6) * 1e6, abs=0.05)


def test_glitches_in_either_segment():
    for segment in (0, 1):
        codes, valid, source = lp_case(-7, 5)
        codes[5 + measure.LATENCY + 6 + 12 * segment] += 9
        figures = measure.system_figures(record(codes, valid, source), VDDD, "lp")
        assert figures["lp_glitches"] == 1


def test_codes_between_levels_are_not_glitches():
    codes, valid, source = lp_case(-7, 5)
    codes[5 + measure.LATENCY + 1 + 12] = 40
    figures = measure.system_figures(record(codes, valid, source), VDDD, "lp")
    assert figures["lp_glitches"] == 0


def test_a_late_code_after_a_step_is_a_glitch():
    codes, valid, source = lp_case(-7, 5)
    codes[5 + measure.LATENCY + 1 + 12 + 2] += 9
    figures = measure.system_figures(record(codes, valid, source), VDDD, "lp")
    assert figures["lp_glitches"] == 1


def test_modechange_settle_and_glitches():
    codes = [1] * 6 + [0] * 10 + [3] * 14
    valid = [True] * 6 + [False] * 10 + [True] * 14
    mode = [0] * 4 + [1] * 26
    figures = measure.modechange_figures(record(codes, valid, [0.0] * 30, mode=mode), VDDD)
    assert figures["settle_us"] == pytest.approx((16.5 - 4) * PERIOD * 1e6, rel=0.02)
    assert figures["settle_glitches"] == 0


def test_never_valid_fails():
    codes, valid, source = lp_case(-7, 5)
    with pytest.raises(measure.MeasureError):
        measure.system_figures(record(codes, [False] * len(codes), source), VDDD, "lp")


def test_one_level_only_fails():
    codes, valid, source = lp_case(-7, 5)
    with pytest.raises(measure.MeasureError):
        measure.system_figures(record(codes, valid, [0.01] * len(codes)), VDDD, "lp")


@pytest.mark.parametrize("name", ["v(code3)", "v(code8)"])
def test_missing_column_fails(name):
    codes, valid, source = lp_case(-7, 5)
    waves = record(codes, valid, source)
    del waves[name]
    with pytest.raises(measure.MeasureError):
        measure.system_figures(waves, VDDD, "lp")


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "system.dat"
    codes, valid, source = lp_case(-7, 5)
    write(path, record(codes, valid, source))
    assert measure.main(["lp", str(path), "--vddd", "1.2"]) == 0
    text = path.read_text().splitlines()
    text[7] = text[7].replace(text[7].split()[2], "x1.2e")
    path.write_text("\n".join(text) + "\n")
    assert measure.main(["lp", str(path), "--vddd", "1.2"]) == 1
    assert measure.main(["lp", str(tmp_path / "absent.dat"), "--vddd", "1.2"]) == 1
    assert measure.main(["lp", str(path), "--vddd", "high"]) == 1


def test_cli_prints_figures(tmp_path, capsys):
    path = tmp_path / "lp.dat"
    codes, valid, source = lp_case(-2, 3)
    write(path, record(codes, valid, source))
    assert measure.main(["lp", str(path), "--vddd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "lp_step_lsb = 5" in out
    assert "lp_glitches = 0" in out


def ring_record(edges_p, edges_n, delay_p=12e-9, delay_n=11e-9, vring=(0.35, 0.33),
                span=6e-6, step=1e-9, stages=21):
    """Taps of two ideal inverter rings, each with its number of travelling edges.

    Tap k is tap k-1 delayed by one stage and inverted; with K edges a tap's
    half period is stages * delay / K. Edges take a fifth of a stage delay.
    """
    time = np.arange(0.0, span, step)
    waves = {"time": time}
    for ring, edges, delay, supply in (("p", edges_p, delay_p, vring[0]), ("n", edges_n, delay_n, vring[1])):
        half = stages * delay / edges
        for k in range(stages):
            phase = ((time - k * delay) / half) % 2.0
            rise = np.clip(phase / (0.2 * delay / half), 0, 1)
            fall = np.clip((phase - 1) / (0.2 * delay / half), 0, 1)
            high = np.where(phase < 1, rise, 1 - fall)
            if k % 2:
                high = 1 - high
            waves[f"v(t{ring}{k})"] = supply * high
        waves[f"v(vr{ring})"] = np.full_like(time, supply)
    return waves


def test_powerup_counts_one_edge_and_the_tap_rate():
    figures = measure.powerup_figures(ring_record(1, 1))
    assert figures["lp_edges_p"] == 1 and figures["lp_edges_n"] == 1
    assert figures["lp_edges"] == 1
    assert figures["lp_tap0_p_mhz"] == pytest.approx(1 / (42 * 12e-9) / 1e6, rel=0.01)
    assert figures["lp_tap0_n_mhz"] == pytest.approx(1 / (42 * 11e-9) / 1e6, rel=0.01)


@pytest.mark.parametrize("edges_p, edges_n", [(1, 3), (3, 1), (5, 3)])
def test_powerup_takes_the_ring_with_more_edges(edges_p, edges_n):
    figures = measure.powerup_figures(ring_record(edges_p, edges_n))
    assert figures["lp_edges_p"] == edges_p
    assert figures["lp_edges_n"] == edges_n
    assert figures["lp_edges"] == max(edges_p, edges_n)
    assert figures["lp_tap0_p_mhz"] == pytest.approx(edges_p / (42 * 12e-9) / 1e6, rel=0.01)


def test_powerup_stopped_ring_fails():
    waves = ring_record(1, 1)
    for k in range(21):
        waves[f"v(tn{k})"] = np.full_like(waves["time"], 0.33 * (k % 2))
    with pytest.raises(measure.MeasureError, match="ring N"):
        measure.powerup_figures(waves)


@pytest.mark.parametrize("name", ["v(tp7)", "v(vrn)"])
def test_powerup_missing_column_fails(name):
    waves = ring_record(1, 1)
    del waves[name]
    with pytest.raises(measure.MeasureError):
        measure.powerup_figures(waves)


def test_powerup_cli(tmp_path, capsys):
    path = tmp_path / "powerup.dat"
    write(path, ring_record(3, 1, span=2e-6, step=2e-9))
    assert measure.main(["powerup", str(path), "--vddd", "1.2"]) == 0
    assert "lp_edges = 3" in capsys.readouterr().out
    text = path.read_text().splitlines()
    text[9] = text[9].replace(text[9].split()[4], "0.3.5")
    path.write_text("\n".join(text) + "\n")
    assert measure.main(["powerup", str(path), "--vddd", "1.2"]) == 1
