import json

import pytest

from vcoadc import results


def write_run(build, values, items):
    folder = build / "vco_core"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))


def test_row_at_each_corner(tmp_path):
    write_run(tmp_path, "core_lp_rest,typ,2.2,MHz,schematic\ncore_lp_rest,fast,1.9,MHz,schematic\n"
              "core_lp_rest,slow,2.1,MHz,schematic\n",
              [{"name": "core_lp_rest", "status": "pass"}])
    line = [text for text in results.table(["signoff/vco_core.toml"], tmp_path).splitlines()
            if text.startswith("core_lp_rest")][0].split()
    assert line[5:8] == ["2.2", "2.1", "1.9"]
    assert line[-1] == "met"


@pytest.mark.parametrize("first, second", [("-3.5", "4.25"), ("4.25", "-3.5")])
def test_spread_keeps_both_ends(tmp_path, first, second):
    write_run(tmp_path, f'core_lp_rest,"typ, 3sigma",{first},MHz,schematic\n'
              f'core_lp_rest,"typ, 3sigma",{second},MHz,schematic\n',
              [{"name": "core_lp_rest", "status": "fail", "pending": "not drawn"}])
    text = results.table(["signoff/vco_core.toml"], tmp_path)
    assert "-3.5 to 4.25" in text
    assert text.splitlines()[3].split()[-1] == "pending"


@pytest.mark.parametrize("odd", ["1", "3"])
def test_samples_gather_at_their_corner(tmp_path, odd):
    values = "".join(f"core_lp_rest,typ sample {index},1.0,,schematic\n" for index in range(1, 10))
    values += f"core_lp_rest,typ sample 10,{odd},,schematic\n"
    values += "core_lp_rest,slow sample 1,2.0,,schematic\ncore_lp_rest,slow sample 2,2.0,,schematic\n"
    write_run(tmp_path, values, [{"name": "core_lp_rest", "status": "pass"}])
    line = [text for text in results.table(["signoff/vco_core.toml"], tmp_path).splitlines()
            if text.startswith("core_lp_rest")][0]
    typ_and_slow = ["1", "2"] if odd == "1" else ["1", "to", "3", "2"]
    assert line.split()[5:5 + len(typ_and_slow)] == typ_and_slow


def test_missing_table_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.table(["signoff/vco_core.toml"], tmp_path)


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "core_lp_rest,typ,fast,MHz,schematic\n", [{"name": "core_lp_rest", "status": "pass"}])
    with pytest.raises(results.ResultsError):
        results.table(["signoff/vco_core.toml"], tmp_path)


def test_row_missing_from_report_fails(tmp_path):
    write_run(tmp_path, "core_lp_rest,typ,2.2,MHz,schematic\n", [])
    with pytest.raises(results.ResultsError):
        results.table(["signoff/vco_core.toml"], tmp_path)
