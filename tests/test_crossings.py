# Crossings report

import pytest

from plumb import crossings
from plumb.crossings import (COMPARATOR, CrossingsError, judge, main, read_config, read_limits, read_values,
                             verdict)

CROSSINGS = ["ss_cold", "ff_hot_low", "ss_low_passives", "ff_high_passives"]
CONFIG = {"corner": [{"name": name} for name in ("tt", "ss_cold", "ff_hot_low", "ff_hot")],
          "spec": [{"name": "track", "max": 0.5, "corners": ["ss_cold", "ff_hot_low"]},
                   {"name": "dnl_low", "min": -0.5, "samples": 2, "corners": ["ff_hot"]}]}
LIMITS = {row["name"]: row for row in CONFIG["spec"]}
HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def comparator_rows(offsets=None, three_sigma=(-4.1, 3.9), decide=None, wrong=None):
    offsets = offsets or [0.1 * sample - 2 for sample in range(40)]
    decide = decide or {corner: 10.0 for corner in CROSSINGS}
    wrong = wrong or {corner: 0 for corner in CROSSINGS}
    rows = [f"{name},ff_hot_low sample {sample},{value},LSB,layout"
            for name in ("offset_low", "offset_high") for sample, value in enumerate(offsets, start=1)]
    rows += [f'offset_3sigma,"ff_hot_low, 3sigma of 40 samples",{value},LSB,layout' for value in three_sigma]
    rows += [f"decide,{corner},{value},ns,layout" for corner, value in decide.items()]
    rows += [f"wrong_decisions,{corner},{value},decisions,layout" for corner, value in wrong.items()]
    return HEADER + "\n".join(rows) + "\n"


def judge_comparator(tmp_path, text):
    return judge(read_values(write(tmp_path, text)), read_config(COMPARATOR.config), COMPARATOR.config)


def cdac_rows():
    rows = [f"{name},{corner},0.1,{unit},layout" for name, unit in (("msb_settle", "ns"), ("track", "LSB"), ("droop", "LSB"))
            for corner in CROSSINGS]
    rows += [f"stress_worst,{corner} vdd=1.32,1.5,V,layout" for corner in CROSSINGS]
    rows += [f"dnl_{end},ff_hot sample {sample},{sign * 0.1},LSB,layout"
             for end, sign in (("low", -1), ("high", 1)) for sample in range(1, 41)]
    return HEADER + "\n".join(rows) + "\n"


@pytest.mark.parametrize("row, value, expected", [
    ("track", 0.499, "met"), ("track", 0.501, "missed"), ("dnl_low", -0.499, "met"), ("dnl_low", -0.501, "missed")])
def test_verdict_just_inside_and_past_each_limit(row, value, expected):
    print(f"{row} {value}: {verdict(LIMITS[row], value)}")
    assert verdict(LIMITS[row], value) == expected


def test_report_names_each_miss(tmp_path):
    values = read_values(write(tmp_path, HEADER + "track,ss_cold,0.7,LSB,layout\ntrack,ff_hot_low,0.2,LSB,layout\n"
                                                  "dnl_low,ff_hot sample 1,-0.3,LSB,layout\n"
                                                  "dnl_low,ff_hot sample 2,-0.2,LSB,layout\n"))
    lines, missed = judge(values, CONFIG, "signoff/crossings.toml")
    print("\n".join(lines))
    assert missed == ["track at ss_cold"]
    assert "| track | ss_cold | 0.7 LSB | at most 0.5 LSB | missed |" in lines


@pytest.mark.parametrize("text, message", [
    ("", "no header"), ("row,where,value,unit\n", "no value"), ("row,where,value,unit\ntrack,tt,x,LSB\n", "not a number"),
    ("row,where,value,unit\ntrack,tt,nan,LSB\n", "not a number"), ("row,where,value,unit\ntrack,tt\n", "fields"),
    (HEADER + "track,tt,0.1,LSB,schematic\n", "schematic")])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(CrossingsError, match=message):
        read_values(write(tmp_path, text))


def test_missing_values_and_unknown_row_fail(tmp_path):
    with pytest.raises(CrossingsError, match="cannot read"):
        read_values(tmp_path / "none.csv")
    values = read_values(write(tmp_path, "row,where,value,unit\nenergy,tt,3,pJ\n"))
    with pytest.raises(CrossingsError, match="does not hold"):
        judge(values, CONFIG, "signoff/crossings.toml")


def test_limits_of_the_committed_configs():
    cdac, comparator = read_limits("signoff/crossings.toml"), read_limits(COMPARATOR.config)
    print(sorted(cdac), sorted(comparator))
    assert {"msb_settle", "track", "droop", "stress_worst", "dnl_low", "dnl_high"} <= set(cdac)
    assert set(comparator) == {"offset_low", "offset_high", "offset_3sigma", "decide", "wrong_decisions"}


def test_comparator_rows_hold_the_locked_limits():
    locked, comparator = read_limits("signoff/sar_comparator.limits.toml"), read_limits(COMPARATOR.config)
    for name, row in comparator.items():
        print(f"{name}: {row.get('min')} {row.get('max')}")
        assert (row.get("min"), row.get("max"), row["figure"]) == (locked[name].get("min"), locked[name].get("max"),
                                                                   locked[name]["figure"])
    assert comparator["offset_3sigma"]["statistic"] == "3sigma"


def test_comparator_values_path():
    assert COMPARATOR.values_path == "build/signoff/crossings_comparator.sim.offset+decision/spec/values.csv"
    assert COMPARATOR.command == "signoff sim signoff/crossings_comparator.toml offset decision"


@pytest.mark.parametrize("first, second", [(-0.3, -0.1), (-0.1, -0.3)])
def test_worst_sample_is_kept_in_either_order(tmp_path, first, second):
    values = read_values(write(tmp_path, HEADER + f"dnl_low,ff_hot sample 1,{first},LSB,layout\n"
                                                  f"dnl_low,ff_hot sample 2,{second},LSB,layout\n"
                                                  "track,ss_cold,0.1,LSB,layout\ntrack,ff_hot_low,0.1,LSB,layout\n"))
    lines, _ = judge(values, CONFIG, "signoff/crossings.toml")
    print(lines[-1])
    assert "| dnl_low | ff_hot, worst of 2 samples | -0.3 LSB |" in "\n".join(lines)


def test_comparator_crossings_met(tmp_path):
    lines, missed = judge_comparator(tmp_path, comparator_rows())
    print("\n".join(lines))
    assert missed == []
    assert len(lines) == 2 + 3 + 2 * len(CROSSINGS)
    assert "| offset_3sigma | ff_hot_low, 3sigma of 40 samples | -4.1 to 3.9 LSB | at least -5, at most 5 LSB | met |" in lines


@pytest.mark.parametrize("change, missed", [
    ({"offsets": [-5.01] + [0.0] * 39}, ["offset_low at ff_hot_low"]),
    ({"offsets": [-4.99] + [0.0] * 39}, []),
    ({"offsets": [0.0] * 39 + [5.01]}, ["offset_high at ff_hot_low"]),
    ({"offsets": [0.0] * 39 + [4.99]}, []),
    ({"three_sigma": (-5.01, 3.9)}, ["offset_3sigma at ff_hot_low"]),
    ({"three_sigma": (-4.1, 5.01)}, ["offset_3sigma at ff_hot_low"]),
    ({"three_sigma": (-4.99, 4.99)}, []),
    ({"decide": {"ss_cold": 20.01, "ff_hot_low": 3, "ss_low_passives": 4, "ff_high_passives": 1.5}}, ["decide at ss_cold"]),
    ({"decide": {"ss_cold": 19.99, "ff_hot_low": 3, "ss_low_passives": 4, "ff_high_passives": 20.01}},
     ["decide at ff_high_passives"]),
    ({"wrong": {"ss_cold": 0, "ff_hot_low": 0, "ss_low_passives": 1, "ff_high_passives": 0}},
     ["wrong_decisions at ss_low_passives"])])
def test_comparator_just_past_each_limit(tmp_path, change, missed):
    lines, found = judge_comparator(tmp_path, comparator_rows(**change))
    print(found)
    assert found == missed


@pytest.mark.parametrize("offsets, worst", [([-4.9, -2.0] + [0.0] * 38, "-4.9"), ([-2.0, -4.9] + [0.0] * 38, "-4.9")])
def test_comparator_worst_offset_in_either_order(tmp_path, offsets, worst):
    lines, _ = judge_comparator(tmp_path, comparator_rows(offsets=offsets))
    print(lines[2])
    assert lines[2] == f"| offset_low | ff_hot_low, worst of 40 samples | {worst} LSB | at least -5 LSB | met |"


@pytest.mark.parametrize("three_sigma", [(-5.2, 3.0), (3.0, -5.2)])
def test_comparator_three_sigma_in_either_order(tmp_path, three_sigma):
    lines, missed = judge_comparator(tmp_path, comparator_rows(three_sigma=three_sigma))
    print(lines[4])
    assert lines[4] == "| offset_3sigma | ff_hot_low, 3sigma of 40 samples | -5.2 to 3 LSB | at least -5, at most 5 LSB | missed |"
    assert missed == ["offset_3sigma at ff_hot_low"]


@pytest.mark.parametrize("text, message", [
    (comparator_rows().replace("decide,ff_high_passives,10.0,ns,layout\n", ""), "no decide at ff_high_passives"),
    (comparator_rows(offsets=[0.5] * 39), "39 samples"),
    (comparator_rows().replace("3sigma of 40", "3sigma of 30"), "3sigma of 40"),
    (comparator_rows().replace('"ff_hot_low, 3sigma of 40 samples"', "ff_hot_low sample 1"), "asks for its 3sigma"),
    (comparator_rows().replace("decide,ss_cold", "decide,ss_hot"), "names no corner"),
    (comparator_rows(three_sigma=(-4.1,)), "as 1 values"),
    ("\n".join(line for line in comparator_rows().splitlines() if not line.startswith("wrong")) + "\n",
     "no wrong_decisions")])
def test_incomplete_comparator_values_fail(tmp_path, text, message):
    with pytest.raises(CrossingsError, match=message):
        judge_comparator(tmp_path, text)


def no_simulation(part):
    raise AssertionError(f"{part.command} was started")


def test_report_of_both_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "simulate", no_simulation)
    cdac = write(tmp_path, cdac_rows(), "cdac.csv")
    comparator = write(tmp_path, comparator_rows(wrong={"ss_cold": 2, "ff_hot_low": 0, "ss_low_passives": 0,
                                                        "ff_high_passives": 0}), "comparator.csv")
    output = tmp_path / "crossings.md"
    assert main(["--values", str(cdac), "--comparator-values", str(comparator), "-o", str(output)]) == 0
    text = output.read_text()
    print(text)
    assert text.index("## cdac10") < text.index("`signoff sim signoff/crossings.toml settle track droop stress weights`")
    assert text.index("## sar_comparator") < text.index("`signoff sim signoff/crossings_comparator.toml offset decision`")
    assert "| stress_worst | ss_cold vdd=1.32 | 1.5 V | at most 1.8 V | met |" in text
    assert text.splitlines()[-1] == "The crossings that miss stand in `signoff/pending`: wrong_decisions at ss_cold."


@pytest.mark.parametrize("comparator", ["none.csv", "garbled.csv"])
def test_missing_or_garbled_comparator_file_fails(tmp_path, monkeypatch, comparator):
    monkeypatch.setattr(crossings, "simulate", no_simulation)
    cdac = write(tmp_path, cdac_rows(), "cdac.csv")
    write(tmp_path, comparator_rows().replace("10.0,ns", "ten,ns"), "garbled.csv")
    output = tmp_path / "crossings.md"
    assert main(["--values", str(cdac), "--comparator-values", str(tmp_path / comparator), "-o", str(output)]) == 2
    assert not output.exists()
