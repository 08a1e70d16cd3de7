# Comparator noise: the S-curve fit, the noise post and the hand figure

import math
import random
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from plumb import comparator_posts as posts
from plumb.kit import corner_header, run_ngspice
from plumb.posts import PostError
from plumb.scurve import FitError, fit_normal
from plumb.trnoise_check import bench_deck, fit_decisions

ROOT = Path(__file__).parent.parent
CASE = ROOT / "tests" / "cases" / "noise" / "noise_tt.txt"
CONFIG = ROOT / "signoff" / "sar_comparator.toml"
KELVIN = 300.15


def planted(sigma, mean=0.0, count=100, seed=1, spacing=None):
    """Counts of high decisions at nine inputs about the mean, drawn with a fixed seed."""
    draw = random.Random(seed)
    spacing = sigma / 2 if spacing is None else spacing
    levels = []
    for k in range(-4, 5):
        value = mean + k * spacing
        share = 0.5 * math.erfc(-(value - mean) / (sigma * math.sqrt(2)))
        levels.append((value, sum(draw.random() < share for _ in range(count)), count))
    return levels


def row_limits(name):
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    row = next(row for row in rows if row["name"] == name)
    return row["min"], row["max"]


# the normal fit

@pytest.mark.parametrize("sigma,seed", [(0.1, 1), (0.1, 2), (0.25, 3), (0.05, 4)])
def test_fit_recovers_a_planted_sigma(sigma, seed):
    fit = fit_normal(planted(sigma, mean=0.3, seed=seed))
    print(f"planted {sigma} LSB, fitted {fit.sigma:.4f} +- {fit.sigma_error:.4f} LSB, mean {fit.mean:.4f}")
    assert fit.sigma == pytest.approx(sigma, rel=0.1)
    assert fit.mean == pytest.approx(0.3, abs=0.2 * sigma)


def test_fit_recovers_exact_shares():
    levels = [(x / 10, round(1000 * 0.5 * math.erfc(-(x / 10 - 0.05) / (0.2 * math.sqrt(2)))), 1000)
              for x in range(-4, 5)]
    fit = fit_normal(levels)
    assert fit.sigma == pytest.approx(0.2, rel=0.01)
    assert fit.mean == pytest.approx(0.05, abs=0.005)


def test_fit_does_not_depend_on_the_order_of_the_levels():
    levels = planted(0.1)
    forward, backward = fit_normal(levels), fit_normal(list(reversed(levels)))
    assert forward.sigma == pytest.approx(backward.sigma, rel=1e-9)
    assert forward.mean == pytest.approx(backward.mean, abs=1e-12)


def test_fit_of_a_wider_curve_is_wider_both_ways():
    narrow, wide = fit_normal(planted(0.1, seed=5)), fit_normal(planted(0.2, seed=5, spacing=0.05))
    assert wide.sigma > narrow.sigma


@pytest.mark.parametrize("counts", [[0] * 9, [100] * 9, [0, 0, 0, 0, 100, 100, 100, 100, 100],
                                    [0, 0, 0, 0, 40, 100, 100, 100, 100]])
def test_fit_refuses_counts_that_never_change(counts):
    with pytest.raises(FitError, match="never changes"):
        fit_normal([(k * 0.05, high, 100) for k, high in enumerate(counts)])


@pytest.mark.parametrize("high", [-1, 101, 2.5])
def test_fit_refuses_counts_outside_zero_to_n(high):
    levels = planted(0.1)
    levels[2] = (levels[2][0], high, 100)
    with pytest.raises(FitError):
        fit_normal(levels)


def test_fit_refuses_a_falling_share():
    levels = [(value, total - high, total) for value, high, total in planted(0.1)]
    with pytest.raises(FitError, match="falls"):
        fit_normal(levels)


def test_fit_refuses_too_few_inputs_and_a_shared_input():
    with pytest.raises(FitError, match="at least 3"):
        fit_normal(planted(0.1)[:2])
    levels = planted(0.1)
    levels[1] = (levels[0][0], 10, 100)
    with pytest.raises(FitError, match="share one input"):
        fit_normal(levels)


# the post on a run of the bench at tt

def post_copy(tmp_path, edit=None):
    text = CASE.read_text()
    if edit is not None:
        text = edit(text)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "noise.txt").write_text(text)
    return folder


def scale_densities(text, factor):
    """Both densities read by the same wrong factor, as a one-sided against two-sided slip would."""
    def scaled(match):
        return f"density {match.group(1)} {float(match.group(2)) * factor:.6g} {float(match.group(3)) * factor:.6g}"
    text = re.sub(r"^density (\S+) (\S+) (\S+)$", scaled, text, flags=re.MULTILINE)

    # keep the logged source consistent with the density read, so that only the hand figure sees it
    source = re.search(r"^source (\S+) (\S+)$", text, re.MULTILINE)
    amplitude = float(source.group(1)) * factor
    return text.replace(source.group(0), f"source {amplitude:.9g} {source.group(2)}")


def test_post_reads_the_case(tmp_path):
    figures = posts.noise(post_copy(tmp_path), kelvin=KELVIN)
    print(figures)
    assert 0 < figures["noise_lsb"] < 0.3
    low, high = row_limits("noise_hand")
    assert low <= figures["hand_ratio"] <= high
    low, high = row_limits("noise_fit")
    assert low <= figures["fit_ratio"] <= high
    assert figures["sigma_hand_lsb"] == pytest.approx(
        math.sqrt((figures["density_nv"] * 1e-9) ** 2 / (2 * figures["t_int_ns"] * 1e-9)) / (1.2 / 1024), rel=1e-6)


@pytest.mark.parametrize("factor", [1 / math.sqrt(2), math.sqrt(2)])
def test_density_read_a_factor_of_two_wrong_leaves_the_hand_window(tmp_path, factor):
    figures = posts.noise(post_copy(tmp_path, lambda text: scale_densities(text, factor)), kelvin=KELVIN)
    low, high = row_limits("noise_hand")
    print(f"S_in times {factor ** 2:.2f}: hand ratio {figures['hand_ratio']:.3f} against {low} to {high}")
    assert not low <= figures["hand_ratio"] <= high


def test_post_needs_the_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(PostError, match="SIGNOFF_TEMP"):
        posts.noise(post_copy(tmp_path))


GARBLED = [
    ("no done", lambda text: text.replace("done\n", ""), "done"),
    ("a word for a number", lambda text: re.sub(r"^(density 1e8) \S+", r"\1 fast", text, flags=re.MULTILINE),
     "not a number"),
    ("drains held elsewhere", lambda text: re.sub(r"^(integration \S+ \S+) \S+$", r"\1 1.0", text,
                                                  flags=re.MULTILINE), "not halfway"),
    ("an unread line", lambda text: text.replace("done\n", "extra 1\ndone\n"), "unread line"),
    ("no source", lambda text: re.sub(r"^source .*\n", "", text, flags=re.MULTILINE), "source 0 times"),
    ("a source of another size", lambda text: re.sub(r"^source (\S+)", "source 1e-3", text, flags=re.MULTILINE),
     "is not the one"),
    ("a density that is not white", lambda text: re.sub(r"^density 1e7 (\S+)", "density 1e7 1e-8", text,
                                                        flags=re.MULTILINE), "not white"),
    ("the pair's current with the wrong sense", lambda text: re.sub(r"^held -(\S+) -(\S+)", r"held \1 \2", text,
                                                                    flags=re.MULTILINE), "wrong sense"),
    ("a missing decision", lambda text: text.replace(next(line for line in text.splitlines()
                                                          if line.startswith("decision")) + "\n", "", 1),
     "99 decisions"),
    ("an undecided output", lambda text: re.sub(r"^(decision \S+) \S+ \S+$", r"\1 0.6 0.6", text, count=1,
                                                flags=re.MULTILINE), "not a decision"),
]


@pytest.mark.parametrize("name,edit,message", GARBLED, ids=[case[0] for case in GARBLED])
def test_post_refuses_a_garbled_log(tmp_path, name, edit, message):
    with pytest.raises(PostError, match=message):
        posts.noise(post_copy(tmp_path, edit), kelvin=KELVIN)


def test_post_refuses_a_missing_log(tmp_path):
    with pytest.raises(PostError):
        posts.noise(tmp_path, kelvin=KELVIN)


# gamma of the pair's nfet, from one device at the pair's bias at tt

def test_gamma_is_the_kits_at_the_pairs_bias():
    deck = ("* one pair finger at its bias\n" + corner_header("sky130A", "tt")
            + "xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.41 l=0.35\n"
            "vd d 0 0.82\nvg g 0 dc 0.555 ac 1\nhsense o 0 vd 1\n"
            ".control\nop\nlet gm = @m.xm.msky130_fd_pr__nfet_01v8_lvt[gm]\nlet id = i(vd)\n"
            "echo \"device $&gm $&id\" > gamma.txt\n"
            "noise v(o) vg lin 1 1e8 1e8\nsetplot noise1\nlet amps = onoise_spectrum\n"
            "echo \"noise $&amps\" >> gamma.txt\n.endc\n.end\n")
    words = run_ngspice(deck, ["gamma.txt"])["gamma.txt"].split()
    assert words[0] == "device" and words[3] == "noise", f"unread gamma run: {words}"
    gm, current, amps = float(words[1]), float(words[2]), float(words[4])
    gamma = amps ** 2 / (4 * 1.380649e-23 * KELVIN * gm)
    print(f"one finger: {abs(current) * 1e6:.1f} uA, gm/I {gm / abs(current):.1f} /V, gamma {gamma:.3f}, "
          f"{amps ** 2 / (2 * 1.602e-19 * abs(current)):.2f} times 2qI")
    assert 15 < gm / abs(current) < 25
    assert gamma == pytest.approx(posts.GAMMA, rel=0.05)


# a source twice as large on the extracted cell at tt

def scurve_sigma(scale):
    """The noise bench at tt with its source scaled."""
    # scale the spacing with the source, so that both runs span the same share of their own curve
    replacements = (("let na = sqrt(s_in / (2 * nt))", f"let na = {scale} * sqrt(s_in / (2 * nt))"),
                    ("let spacing = floor(sigma / 2", f"let spacing = floor({scale} * sigma / 2"))
    deck = bench_deck(f"noise bench, source times {scale}", replacements)
    text = run_ngspice(deck, ["noise.txt"], settings="set rndseed=11", seconds=1200)["noise.txt"]
    fit = fit_decisions(text)
    print(f"source times {scale}: {fit.sigma:.4f} +- {fit.sigma_error:.4f} LSB")
    return fit


def test_a_source_twice_as_large_doubles_the_noise():
    with ThreadPoolExecutor(max_workers=2) as pool:
        single, double = pool.map(scurve_sigma, (1, 2))
    ratio = double.sigma / single.sigma
    spread = ratio * math.hypot(single.sigma_error / single.sigma, double.sigma_error / double.sigma)
    print(f"ratio {ratio:.3f} +- {spread:.3f}")

    # Judge the ratio within three of its standard errors. The two runs draw their decisions
    # apart, even with one seed, and the draws differ from one host to another. A source left
    # unscaled (ratio 1) or scaled as its square (ratio 4) still falls outside.
    assert spread <= 0.25
    assert abs(ratio - 2) <= 3 * spread
