# Crossings report

import pytest

from plumb.crossings import CrossingsError, read_limits, read_values, report, verdict

LIMITS = {"track": {"name": "track", "max": 0.5}, "dnl_low": {"name": "dnl_low", "min": -0.5}}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("row, value, expected", [
    ("track", 0.499, "met"), ("track", 0.501, "missed"), ("dnl_low", -0.499, "met"), ("dnl_low", -0.501, "missed")])
def test_verdict_just_inside_and_past_each_limit(row, value, expected):
    print(f"{row} {value}: {verdict(LIMITS[row], value)}")
    assert verdict(LIMITS[row], value) == expected


def test_report_names_each_miss(tmp_path):
    values = read_values(write(tmp_path, "row,where,value,unit,netlist\ntrack,ss_cold,0.7,LSB,layout\n"
                                         "track,ff_hot_low,0.2,LSB,layout\ndnl_low,ff_hot,-0.3,LSB,layout\n"))
    text, missed = report(values, LIMITS, "signoff sim signoff/crossings.toml")
    print(text)
    assert missed == ["track at ss_cold"]
    assert "| track | ss_cold | 0.7 LSB | at most 0.5 LSB | missed |" in text


@pytest.mark.parametrize("text, message", [
    ("", "no header"), ("row,where,value,unit\n", "no value"), ("row,where,value,unit\ntrack,tt,x,LSB\n", "not a number"),
    ("row,where,value,unit\ntrack,tt\n", "fields")])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(CrossingsError, match=message):
        read_values(write(tmp_path, text))


def test_missing_values_and_unknown_row_fail(tmp_path):
    with pytest.raises(CrossingsError, match="cannot read"):
        read_values(tmp_path / "none.csv")
    values = read_values(write(tmp_path, "row,where,value,unit\nenergy,tt,3,pJ\n"))
    with pytest.raises(CrossingsError, match="does not hold"):
        report(values, LIMITS, "signoff sim")


def test_limits_of_the_committed_config():
    limits = read_limits("signoff/crossings.toml")
    print(sorted(limits))
    assert {"msb_settle", "track", "droop", "stress_worst", "dnl_low", "dnl_high"} <= set(limits)


@pytest.mark.parametrize("first, second", [(-0.3, -0.1), (-0.1, -0.3)])
def test_worst_sample_is_kept_in_either_order(tmp_path, first, second):
    values = read_values(write(tmp_path, "row,where,value,unit\n"
                                         f"dnl_low,ff_hot sample 1,{first},LSB\ndnl_low,ff_hot sample 2,{second},LSB\n"))
    text, _ = report(values, LIMITS, "signoff sim")
    print(text.splitlines()[-3])
    assert "| dnl_low | ff_hot, worst of 2 samples | -0.3 LSB |" in text
