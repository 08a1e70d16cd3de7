# Comparator benches and their posts

import math
import re
import shutil
from pathlib import Path

import pytest

from plumb import comparator_posts as posts
from plumb.kit import run_ngspice
from plumb.posts import PostError

HERE = Path(__file__).parent
ROOT = HERE.parent
BENCHES = ROOT / "benches"
LSB_MV = 1200 / 1024

# An ideal comparator with a planted trip point, its output following the input at once
STATIC = """* ideal comparator with a planted trip point
.subckt sar_comparator inp inn clk outp outn vdd vss
boutp outp 0 v = v(inp) - v(inn) > {trip} ? v(vdd) : 0
boutn outn 0 v = v(inp) - v(inn) > {trip} ? 0 : v(vdd)
.ends
"""

# The same decided at the clock edge and held, each output through 1 kohm into 1 pF, so that it
# reaches 90% ln(10) ns, 2.30 ns, after the edge. Its 384 kohm supply load draws 1.2 V^2 / 384 kohm
# over the 80 ns cycle, 300 fJ.
CLOCKED = """* ideal clocked comparator with a planted trip point
.subckt sar_comparator inp inn clk outp outn vdd vss
rsupply vdd vss 384k
bd d 0 v = v(inp) - v(inn) > {trip} ? 1 : 0
shold d hold clk 0 grab
chold hold 0 1p
.model grab sw vt = 0.6 vh = 0.01 ron = 1 roff = 1e15
bp p 0 v = v(hold) > 0.5 ? v(vdd) : 0
bn n 0 v = v(hold) > 0.5 ? 0 : v(vdd)
rp p outp 1k
cp outp 0 1p
rn n outn 1k
cn outn 0 1p
.ends
"""


def bench_deck(name, model, trip_mv, vdd=1.2):
    """A bench as signoff runs it, with the supply given and the cell replaced by an ideal one."""
    text = (BENCHES / f"{name}.sp").read_text()
    body = text.split("\n", 1)[1].replace("\n.end\n", "\n")
    return (f"* {name} on an ideal comparator\n.param vdd = {vdd}\n" + body
            + model.replace("{trip}", f"{trip_mv}m") + ".end\n")


def run_bench(name, model, trip_mv, tmp_path):
    output = f"{name}.txt"
    texts = run_ngspice(bench_deck(name, model, trip_mv), [output])
    folder = tmp_path / name
    folder.mkdir()
    (folder / output).write_text(texts[output])
    print(f"{name}: ran on an ideal comparator tripping at {trip_mv:+g} mV")
    return folder


def edit(folder, file, pattern, replacement, count=1):
    path = folder / file
    text, found = re.subn(pattern, replacement, path.read_text(), count=count, flags=re.MULTILINE)
    assert found, f"{pattern!r} not in {path}"
    path.write_text(text)


# bisection of the offset bench

@pytest.mark.parametrize("trip_mv", [0.37, -0.37, 9.0, -33.0])
def test_offset_finds_planted_trip(trip_mv, tmp_path):
    folder = run_bench("offset", STATIC, trip_mv, tmp_path)
    found = posts.offset(folder)["offset_lsb"]
    print(f"planted {trip_mv / LSB_MV:+.4f} LSB, found {found:+.4f} LSB")
    assert found == pytest.approx(trip_mv / LSB_MV, abs=0.01)


@pytest.mark.parametrize("trip_mv", [60.0, -60.0])
def test_offset_outside_span_fails(trip_mv, tmp_path):
    folder = run_bench("offset", STATIC, trip_mv, tmp_path)
    with pytest.raises(PostError, match="never changes"):
        posts.offset(folder)


def test_offset_output_stuck_fails(tmp_path):
    stuck = STATIC.replace("> {trip} ? v(vdd) : 0", "> -1 ? v(vdd) : 0").replace("> {trip} ? 0 : v(vdd)",
                                                                                 "> -1 ? 0 : v(vdd)")
    folder = run_bench("offset", stuck, 0, tmp_path)
    with pytest.raises(PostError, match="high at -32 LSB and high at \\+32 LSB"):
        posts.offset(folder)


def test_offset_undecided_output_fails(tmp_path):
    folder = run_bench("offset", STATIC, 0.37, tmp_path)
    edit(folder, "offset.txt", r"^(step \S+) \S+ \S+$", r"\1 0.6 0.6")
    with pytest.raises(PostError, match="not a decision"):
        posts.offset(folder)


@pytest.mark.parametrize("pattern, replacement, match", [
    (r"^done\n", "", "does not end with 'done'"),
    (r"^step (\S+) (\S+)", r"step \1 1.2x", "is not a number"),
    (r"^step .*\n", "", "12 bisection steps"),
    (r"^step (\S+) ", r"step 7 ", "where the bracket"),
    (r"^vdd .*\n", "", "supply 0 times"),
    (r"^offset$", "offsets", "does not begin"),
    (r"^step (\S+) (\S+) (\S+)$", r"step \1 \2", "2 values, 3 expected"),
    (r"^done$", "garbled line\ndone", "unread line"),
])
def test_offset_garbled_log_fails(pattern, replacement, match, tmp_path):
    folder = run_bench("offset", STATIC, 0.37, tmp_path)
    edit(folder, "offset.txt", pattern, replacement)
    with pytest.raises(PostError, match=match):
        posts.offset(folder)


def test_offset_missing_log_fails(tmp_path):
    with pytest.raises(PostError, match="offset.txt"):
        posts.offset(tmp_path)


# decision bench

@pytest.fixture(scope="module")
def decided(tmp_path_factory):
    return run_bench("decision", CLOCKED, 0.37, tmp_path_factory.mktemp("decision"))


def copy(folder, tmp_path):
    target = tmp_path / "copy"
    shutil.copytree(folder, target)
    return target


def test_decision_times_the_planted_delay(decided):
    figures = posts.decision(decided)
    hand = math.log(10)
    print(f"decision {figures['decide_ns']:.3f} ns against {hand:.3f} ns by hand, trips "
          f"{figures['trip_up_lsb']:+.4f} and {figures['trip_down_lsb']:+.4f} LSB")
    assert figures["decide_ns"] == pytest.approx(hand, rel=0.1)
    assert figures["trip_up_lsb"] == pytest.approx(0.37 / LSB_MV, abs=0.01)
    assert figures["trip_down_lsb"] == pytest.approx(0.37 / LSB_MV, abs=0.01)
    assert figures["wrong"] == 0
    assert figures["energy_fj"] == pytest.approx(1.2 ** 2 / 384e3 * 80e-9 * 1e15, rel=0.01)


@pytest.mark.parametrize("up, down", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_decision_takes_slower_edge(up, down, decided, tmp_path):
    folder = copy(decided, tmp_path)
    edit(folder, "decision.txt", r"^(time -4 \S+) \S+", rf"\g<1> {up}")
    edit(folder, "decision.txt", r"^(time 4 \S+) \S+", rf"\g<1> {down}")
    assert posts.decision(folder)["decide_ns"] == pytest.approx(5.0)


@pytest.mark.parametrize("up, down", [(-2e-13, -3e-13), (-3e-13, -2e-13)])
def test_decision_takes_larger_energy(up, down, decided, tmp_path):
    folder = copy(decided, tmp_path)
    edit(folder, "decision.txt", r"^(time -4 \S+ \S+) \S+", rf"\g<1> {up}")
    edit(folder, "decision.txt", r"^(time 4 \S+ \S+) \S+", rf"\g<1> {down}")
    assert posts.decision(folder)["energy_fj"] == pytest.approx(360.0)


def test_decision_wrong_sense_supply_fails(decided, tmp_path):
    folder = copy(decided, tmp_path)
    edit(folder, "decision.txt", r"^(time -4 \S+ \S+) -", r"\g<1> ")
    with pytest.raises(PostError, match="wrong sense"):
        posts.decision(folder)


def test_decision_past_clock_fails(decided, tmp_path):
    folder = copy(decided, tmp_path)
    edit(folder, "decision.txt", r"^(time 4 \S+) \S+", r"\g<1> 4.1e-08")
    with pytest.raises(PostError, match="not within the 40 ns"):
        posts.decision(folder)


def test_decision_timed_wrong_way_fails(decided, tmp_path):
    folder = copy(decided, tmp_path)
    edit(folder, "decision.txt", r"^(time -4 .*) (\S+) (\S+)$", r"\1 \3 \2")
    with pytest.raises(PostError, match="went the other way"):
        posts.decision(folder)


def test_decision_counts_wrong_and_undecided(decided, tmp_path):
    folder = copy(decided, tmp_path)
    edit(folder, "decision.txt", r"^(list 1 \S+) (\S+) (\S+)$", r"\1 \3 \2")
    assert posts.decision(folder)["wrong"] == 1
    edit(folder, "decision.txt", r"^(list 5 \S+) (\S+) (\S+)$", r"\1 0.6 0.6")
    assert posts.decision(folder)["wrong"] == 2


def test_decision_planted_offset_gives_wrong_decisions(tmp_path):
    # a trip point of 1 LSB turns the +0.5 LSB input of the list
    folder = run_bench("decision", CLOCKED, LSB_MV, tmp_path)
    assert posts.decision(folder)["wrong"] == 1


@pytest.mark.parametrize("pattern, replacement, match", [
    (r"^list 7 .*\n", "", "not 0 to 7"),
    (r"^time 4 .*\n", "", "0 timed decisions"),
    (r"^(time -4) \S+", r"\1 0.02", "not the end of the bracket"),
    (r"^done\n", "", "does not end"),
])
def test_decision_garbled_log_fails(pattern, replacement, match, decided, tmp_path):
    folder = copy(decided, tmp_path)
    edit(folder, "decision.txt", pattern, replacement)
    with pytest.raises(PostError, match=match):
        posts.decision(folder)


# kickback bench

KICKBACK = ["kickback", "vdd 1.2"] + [f"start {index} {0.5 + 0.001 * index} 1.2 0" for index in range(11)] + ["done"]


def kickback_case(tmp_path, levels=None):
    lines = list(KICKBACK)
    if levels:
        for index, level in levels.items():
            lines[2 + index] = f"start {index} {level} 1.2 0"
    (tmp_path / "kickback.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_kickback_good_case(tmp_path):
    figures = posts.kickback(kickback_case(tmp_path))
    assert figures["residual_lsb"] == pytest.approx(0.001)
    assert figures["drift_lsb"] == pytest.approx(0.01)


@pytest.mark.parametrize("first, second", [(0.06, -0.04), (-0.04, 0.06), (-0.06, 0.04)])
def test_kickback_takes_largest_change(first, second, tmp_path):
    # flat at 0.5 LSB but for a step of first at start 3 and of second at start 7
    levels = {index: 0.5 + (first if index >= 3 else 0) + (second if index >= 7 else 0) for index in range(11)}
    figures = posts.kickback(kickback_case(tmp_path, levels))
    assert figures["residual_lsb"] == pytest.approx(0.06)


@pytest.mark.parametrize("pattern, replacement, match", [
    (r"^start 10 .*\n", "", "not 0 to 10"),
    (r"^start 3 \S+", "start 3 nan", "holds nan"),
    (r"^vdd .*\n", "", "supply 0 times"),
])
def test_kickback_garbled_log_fails(pattern, replacement, match, tmp_path):
    folder = kickback_case(tmp_path)
    edit(folder, "kickback.txt", pattern, replacement)
    with pytest.raises(PostError, match=match):
        posts.kickback(folder)


def test_kickback_on_ideal_comparator_holds_the_sample(tmp_path):
    # an ideal comparator draws nothing from the top plate, so every start reads the sample
    deck = bench_deck("kickback", STATIC, 0.37).replace(
        "xctop top 0 sky130_fd_pr__cap_mim_m3_1 w=1.635 l=1.635 m=1024", "cunits top 0 6.8p")
    texts = run_ngspice(deck, ["kickback.txt"])
    (tmp_path / "kickback.txt").write_text(texts["kickback.txt"])
    figures = posts.kickback(tmp_path)
    assert figures["residual_lsb"] < 1e-4
    assert figures["drift_lsb"] == pytest.approx(0.0, abs=1e-4)
    start = [line for line in texts["kickback.txt"].splitlines() if line.startswith("start 0 ")][0]
    assert float(start.split()[2]) == pytest.approx(0.5, abs=1e-3)


def test_kickback_top_plate_is_the_records_unit():
    import tomllib
    side = tomllib.loads((ROOT / "records" / "cdac10.toml").read_text())["unit"]["side_um"]
    deck = (BENCHES / "kickback.sp").read_text()
    assert f"w={side:g} l={side:g} m=1024" in deck
