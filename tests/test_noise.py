import math

import pytest

from vcoadc import noise

# a core as the extraction writes it: renumbered devices, one finger of each follower
CORE = """* vco_core, extracted
.subckt vco_core GP GN TP0 TP1 TN0 TN1 VRP VRN VDDA VSS
X0 TP1 TP0 VSS VSS sg13_lv_nmos w=3.25u l=0.5u
X1 VRN TN0 TN1 VRN sg13_lv_pmos w=6.5u l=0.5u
X2 VDDA GP xfp_s xfp_s sg13_lv_nmos ad=5.55p
+ w=15u l=0.5u
X3 xfp_s VRP VSS rsil l=72u w=0.5u
X4 xfn_s GN VDDA xfn_s sg13_lv_nmos w=15u l=0.5u
X5 xfn_s VRN VSS rsil l=72u w=0.5u
Cw0 GN GP 1.08e-15
Rfloat0 net_a 0 1e15
.ends vco_core
"""

# output densities in V/rtHz of each device and of some of their terms
DEVICES = {
    "onoise_n.xcore.x0.nsg13_lv_nmos": 4e-7,
    "onoise_n.xcore.x1.nsg13_lv_pmos": 3e-7,
    "onoise_n.xcore.x2.nsg13_lv_nmos": 2e-7,
    "onoise_n.xcore.x4.nsg13_lv_nmos": 1e-7,
    "onoise_n.xcore.x3.nr1": 5e-8,
    "onoise_n.xcore.x5.nr1": 5e-8,
    "onoise_r.xcore.rfloat0": 1e-9,
    "onoise_n.xres_p.xm1.nsg13_lv_pmos": 1.2e-7,
    "onoise_n.xres_n.xm1.nsg13_lv_pmos": 0.5e-7,
    "onoise_n.xbias.xr1.nr1": 2e-8,
}
TERMS = {
    "onoise_n.xcore.x2.nsg13_lv_nmos_igs": 1.2e-7,
    "onoise_n.xcore.x2.nsg13_lv_nmos_igd": 0.9e-7,
    "onoise_n.xcore.x2.nsg13_lv_nmos_flicker": 1e-7,
    "onoise_n.xcore.x4.nsg13_lv_nmos_igs": 0.6e-7,
    "onoise_n.xcore.x4.nsg13_lv_nmos_igd": 0.4e-7,
    "onoise_n.xcore.x0.nsg13_lv_nmos_idid": 3e-7,
    "onoise_n.xcore.x3.nr1_body thermal noise": 4e-8,
    "onoise_n.xcore.x5.nr1_body thermal noise": 3e-8,
    "onoise_n.xcore.x5.nr1_body 1/f noise": 2e-8,
    "onoise_n.xbias.xr1.nr1_body thermal noise": 2e-8,
    "onoise_r.xcore.rfloat0_1overf": 1e-10,
}
GAIN = 0.5


def raw_text(vectors, points=1, devices=DEVICES):
    names = ["frequency", "gain", "inoise_spectrum"] + list(vectors) + ["onoise_spectrum"]
    total = math.sqrt(sum(value ** 2 for name, value in vectors.items() if name in devices))
    values = [1e3, GAIN, total / GAIN] + list(vectors.values()) + [total]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[0]:.10e}")
    lines += [f"\t{value:.10e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def run(tmp_path, vectors=None, core=CORE, raw=None):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core)
    path = tmp_path / "noise.raw"
    path.write_text(raw if raw is not None else raw_text(vectors or {**DEVICES, **TERMS}))
    names, values = noise.read_raw(path)
    return noise.figures(names, values, noise.classify(noise.read_subckt(netlist)))


def referred(*squares):
    return math.sqrt(sum(squares)) / GAIN * 1e9


def test_known_answer(tmp_path):
    result = run(tmp_path)
    ring = 4e-7 ** 2 + 3e-7 ** 2
    every = sum(value ** 2 for value in DEVICES.values())
    gate = 1.2e-7 ** 2 + 0.9e-7 ** 2 + 0.6e-7 ** 2 + 0.4e-7 ** 2
    assert result["hr_noise_1k_nv"] == pytest.approx(referred(every - ring), rel=1e-6)
    assert result["hr_noise_ring_held_nv"] == pytest.approx(referred(ring), rel=1e-6)
    assert result["hr_noise_gate_nv"] == pytest.approx(referred(gate), rel=1e-6)
    assert result["hr_noise_follower_nv"] == pytest.approx(referred(2e-7 ** 2 + 1e-7 ** 2 - gate), rel=1e-6)
    assert result["hr_noise_pseudores_nv"] == pytest.approx(referred(1.2e-7 ** 2 + 0.5e-7 ** 2), rel=1e-6)
    assert result["hr_noise_rsil_nv"] == pytest.approx(referred(2 * 5e-8 ** 2), rel=1e-6)
    assert result["hr_noise_rsil_thermal_nv"] == pytest.approx(referred(4e-8 ** 2 + 3e-8 ** 2), rel=1e-6)
    assert result["hr_noise_gain"] == pytest.approx(GAIN)
    # a factor of 2 in the gain or a ring counted in would show
    assert referred(every - ring) == pytest.approx(537.78, rel=1e-3)


def test_hold_device_counts_with_the_ring(tmp_path):
    core = CORE.replace("Cw0 GN GP", "X6 TN0 HOLD VSS VSS sg13_lv_nmos w=2u l=0.5u\nCw0 GN GP")
    hold = {"onoise_n.xcore.x6.nsg13_lv_nmos": 6e-7}
    raw = raw_text({**DEVICES, **hold, **TERMS}, devices={**DEVICES, **hold})
    with_hold = run(tmp_path, core=core, raw=raw)
    without = run(tmp_path)
    assert with_hold["hr_noise_1k_nv"] == pytest.approx(without["hr_noise_1k_nv"], rel=1e-9)
    assert with_hold["hr_noise_ring_held_nv"] == pytest.approx(referred(4e-7 ** 2 + 3e-7 ** 2 + 6e-7 ** 2), rel=1e-6)


def test_sides_in_either_order(tmp_path):
    # the N follower first, and the P side carrying the larger terms instead
    swapped = CORE.replace("X2 VDDA GP", "X2 VDDA GN").replace("X4 xfn_s GN", "X4 xfn_s GP")
    swapped = swapped.replace("X3 xfp_s VRP", "X3 xfp_s VRN").replace("X5 xfn_s VRN", "X5 xfn_s VRP")
    first = run(tmp_path, core=CORE)
    second = run(tmp_path, core=swapped)
    assert first == pytest.approx(second, rel=1e-9)


def test_terms_are_not_counted_twice(tmp_path):
    # a term listed ahead of its device still belongs to the device
    vectors = {**TERMS, **DEVICES}
    assert run(tmp_path, vectors=vectors)["hr_noise_1k_nv"] == pytest.approx(run(tmp_path)["hr_noise_1k_nv"])


def test_terms_that_do_not_add_up_fail(tmp_path):
    text = raw_text({**DEVICES, **TERMS}).replace("\t4.0000000000e-07", "\t8.0000000000e-07", 1)
    with pytest.raises(noise.NoiseError, match="add up"):
        run(tmp_path, raw=text)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("No. Points: 1", "No. Points: 2"), "2 points"),
    (lambda text: text.replace("\t2.0000000000e-07", "\tnan", 1), "non-finite|add up|unparsed"),
    (lambda text: text.replace("\t2.0000000000e-07", "\t2.0e-07x", 1), "unparsed value"),
    (lambda text: text.replace("Values:", "Valuez:"), "no Values"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "values for"),
    (lambda text: text.replace("\t1\tgain\tvoltage-density", "\t1 gain"), "unparsed variable"),
])
def test_garbled_raw_fails(tmp_path, edit, message):
    with pytest.raises(noise.NoiseError, match=message):
        run(tmp_path, raw=edit(raw_text({**DEVICES, **TERMS})))


def test_missing_files_fail(tmp_path):
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.read_raw(tmp_path / "absent.raw")
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.read_subckt(tmp_path / "absent.spice")
    assert noise.main([str(tmp_path / "absent.raw"), "--netlist", str(tmp_path / "absent.spice")]) == 1


@pytest.mark.parametrize("core, message", [
    (CORE.replace(".subckt vco_core", ".subckt other_core"), "no complete subcircuit"),
    (CORE.replace(".ends vco_core\n", ""), "no complete subcircuit"),
    (CORE.replace("X4 xfn_s GN", "X4 xfn_s BIAS"), "neither follower nor ring"),
    (CORE.replace("X5 xfn_s VRN VSS rsil", "X5 xfn_s VRX VSS rsil"), "rsil between"),
    (CORE.replace("X5 xfn_s VRN VSS rsil", "X5 xfn_s VRN VSS rppd"), "unexpected rppd"),
    (CORE.replace("X1 VRN TN0 TN1 VRN sg13_lv_pmos", "X1 VRN GP TN1 VRN sg13_lv_pmos"), "neither follower nor ring"),
    (CORE.replace("Cw0 GN GP", "X6 net_b HOLD VSS VSS sg13_lv_nmos w=2u l=0.5u\nCw0 GN GP"), "neither follower nor ring"),
])
def test_core_that_cannot_be_read_fails(tmp_path, core, message):
    with pytest.raises(noise.NoiseError, match=message):
        run(tmp_path, core=core)


def test_missing_group_fails(tmp_path):
    vectors = {name: value for name, value in {**DEVICES, **TERMS}.items() if ".xres_" not in name}
    with pytest.raises(noise.NoiseError, match="pseudores"):
        run(tmp_path, vectors=vectors)
    # a device of the raw file that the core's netlist does not hold
    vectors = {**DEVICES, **TERMS, "onoise_n.xcore.x9.nsg13_lv_nmos": 1e-9}
    with pytest.raises(noise.NoiseError, match="x9"):
        run(tmp_path, vectors=vectors)


@pytest.mark.parametrize("term", ["onoise_n.xcore.x4.nsg13_lv_nmos_igs", "onoise_n.xcore.x4.nsg13_lv_nmos_igd"])
def test_missing_gate_current_term_fails(tmp_path, term):
    terms = {name: value for name, value in TERMS.items() if name != term}
    with pytest.raises(noise.NoiseError, match="gate-current term"):
        run(tmp_path, vectors={**DEVICES, **terms})


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(CORE)
    (tmp_path / "noise.raw").write_text(raw_text({**DEVICES, **TERMS}))
    assert noise.main([str(tmp_path / "noise.raw"), "--netlist", str(tmp_path / "cells.spice")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hr_noise_1k_nv"]) == pytest.approx(537.78, rel=1e-3)
