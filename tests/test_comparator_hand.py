# Decision time of the extracted comparator by hand

import math
import re
import tempfile
from pathlib import Path

import pytest

from plumb import comparator_posts
from plumb.kit import corner_header, run_ngspice

ROOT = Path(__file__).parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "sar_comparator.spice"
KIT = "sky130A"
VDD = 1.2
LSB = VDD / 1024
FREQUENCY = 1e9


def extracted():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make build/extracted/sar_comparator.spice writes it"
    return EXTRACTED.read_text()


def values(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        assert match, f"ngspice printed no {name}"
        found[name] = float(match.group(1))
    return found


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    """The decision bench at tt on the extracted cell, as signoff runs it."""
    body = (ROOT / "benches" / "decision.sp").read_text().split("\n", 1)[1]
    deck = "* decision bench at tt\n" + corner_header(KIT, "tt") + f".param vdd = {VDD}\n" + extracted() + body
    folder = tmp_path_factory.mktemp("decision")
    (folder / "decision.txt").write_text(run_ngspice(deck, ["decision.txt"])["decision.txt"])
    figures = comparator_posts.decision(folder)
    print(f"decision bench at tt: {figures['decide_ns']:.3f} ns")
    return figures


@pytest.fixture(scope="module")
def hand():
    """t_int + tau ln(VDD / (A x 0.01 LSB)), each term from its own run of the extracted cell."""
    cell = extracted()

    # regeneration: the latch's differential admittance at its metastable point, CLK high and INP = INN
    deck = ("* latch admittance\n" + corner_header(KIT, "tt") + cell
            + f"vdd vdd 0 {VDD}\nvclk clk 0 {VDD}\nvinp inp 0 {VDD / 2}\nvinn inn 0 {VDD / 2}\n"
            "xdut inp inn clk outp outn vdd 0 sar_comparator\n"
            ".nodeset v(xdut.latp)=0.6 v(xdut.latn)=0.6\n"
            "ip 0 xdut.latp dc 0 ac 1\nin 0 xdut.latn dc 0 ac 1 180\n"
            f".control\nop\nprint v(xdut.latp) v(xdut.latn)\nac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            "let y = 1 / v(xdut.latp)\nlet c_f = imag(y) / (2 * pi * real(frequency))\nlet g_s = real(y)\n"
            "print c_f g_s\n.endc\n.end\n")
    log = run_log(deck)
    admittance = values(log, ["c_f", "g_s"])
    points = values(log, ["v(xdut.latp)", "v(xdut.latn)"])
    assert abs(points["v(xdut.latp)"] - points["v(xdut.latn)"]) < 0.01, "the op point is not the metastable one"
    capacitance, conductance = admittance["c_f"], admittance["g_s"]
    assert capacitance > 0 and conductance < 0, "the latch is not regenerative at its metastable point"
    tau = capacitance / -conductance

    # Integration: t_int to the turn-on of the latch nfets, and the gain A from the input to the drains.
    # The latch nfet's threshold is read with its source at VDD / 2, near where the drains stand then.
    deck = ("* integration\n" + corner_header(KIT, "tt") + cell
            + f"vdd vdd 0 {VDD}\nvclk clk 0 pulse(0 {VDD} 20n 0.1n 0.1n 40n 80n)\n"
            f"vinp inp 0 {VDD / 2 + 1e-3}\nvinn inn 0 {VDD / 2}\n"
            "xdut inp inn clk outp outn vdd 0 sar_comparator\n"
            "xvth d g s 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25\n"
            f"vs s 0 {VDD / 2}\nvd d 0 {VDD / 2 + 0.4}\nvg g 0 {VDD / 2 + 0.4}\n"
            ".control\nop\nlet vth = @m.xvth.msky130_fd_pr__nfet_01v8_lvt[vth]\nprint vth\n"
            f"let level = {VDD} - vth\nset level = \"$&level\"\n"
            "tran 0.01n 60n\nlet drains = (v(xdut.dp) + v(xdut.dn)) / 2\n"
            f"meas tran t_int trig v(clk) val={VDD / 2} rise=1 targ drains val=$level fall=1\n"
            "let split = v(xdut.dn) - v(xdut.dp)\n"
            "let at = 20.05e-9 + t_int\nset at = \"$&at\"\n"
            "meas tran gain find split at=$at\n.endc\n.end\n")
    log = run_log(deck)
    integration = values(log, ["vth", "t_int", "gain"])
    gain = integration["gain"] / 1e-3
    start = gain * 0.01 * LSB
    figure = integration["t_int"] + tau * math.log(VDD / start)
    print(f"hand figure: t_int {integration['t_int'] * 1e9:.3f} ns (latch nfet vth {integration['vth']:.3f} V), "
          f"C {capacitance * 1e15:.1f} fF, gm {-conductance * 1e6:.1f} uS, tau {tau * 1e12:.1f} ps, "
          f"A {gain:.2f}, ln(VDD / (A x 0.01 LSB)) {math.log(VDD / start):.2f}: {figure * 1e9:.3f} ns")
    return figure * 1e9


def run_log(deck):
    """The printed output of one ngspice run on one thread, refused on any error."""
    with tempfile.TemporaryDirectory(prefix="plumb-hand-") as folder:
        log = Path(folder) / "run.log"
        run_ngspice(deck, [], keep=log)
        return log.read_text()


def test_decision_time_within_twice_the_hand_figure(bench_figures, hand):
    ratio = bench_figures["decide_ns"] / hand
    print(f"decision bench {bench_figures['decide_ns']:.3f} ns against {hand:.3f} ns by hand: ratio {ratio:.2f}")
    assert 0.5 <= ratio <= 2.0
