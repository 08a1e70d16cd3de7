# Settle bench against the driver's own operating point and the extracted load

import math
import subprocess
from pathlib import Path

import pytest

from bench_runs import post_figures

import plumb.settling
from plumb.records import read_sizing
from plumb.settling import (SettleError, bottom_plate_load, edge_ns, gate_deck, gate_delays, read_gate_delays,
                            read_saturation, saturation_currents)
from plumb.switches import CORNERS, SETTLE_LSB, WIRING_FF

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/cdac10.sim.settle+drive/spec"
RECORD = ROOT / "build/records/cdac10.toml"
DEVICES = {"up": "pfet", "down": "nfet"}


def figures(bench):
    return post_figures(RUNS / bench / "ss")


@pytest.fixture(scope="module")
def slow():
    # run both benches once on the built block at ss
    print("running signoff sim settle drive at ss")
    result = subprocess.run(["signoff", "sim", "signoff/cdac10.toml", "settle", "drive", "--corner", "ss"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures("settle"), figures("drive"), read_sizing(RECORD)


@pytest.fixture(scope="module")
def load(slow):
    _, _, record = slow
    cells = (RUNS / "settle" / "ss" / "cells.spice").read_text()
    found = bottom_plate_load(cells, "cdac10", "b9", "TOP", record["corners"]["cu_settle_ff"], record["unit"]["side_um"])
    print(f"D9 load {found.couple_ff:.0f} fF to TOP in series with {found.rest_ff:.0f} fF, plus {found.wiring_ff:.0f} fF "
          f"of wiring = {found.load_pf:.3f} pF, {found.share:.4f} of a step on TOP")
    return found


@pytest.fixture(scope="module")
def hand(slow, load):
    # gate delay, slewing at the saturation current, then the triode tail down to 0.5 LSB at TOP
    settle, drive, record = slow
    driver = record["drivers"][9]
    vref = CORNERS["settle"][3]
    band = SETTLE_LSB * vref / 2 ** record["inputs"]["bits"] / load.share
    print(f"band {band * 1e3:.3f} mV at the plate for {SETTLE_LSB} LSB at TOP")
    print("timing the D9 output gate in the settle deck")
    gates = gate_delays(RUNS / "settle" / "ss", "d9", "xdut.xd9_g")
    currents = saturation_currents(record["inputs"]["kit"], driver)
    edges = {}
    for edge, device in DEVICES.items():
        resistance = drive[f"r_{edge}_d9_ohm"]
        found = edge_ns(gates[edge], currents[edge], resistance, load.load_pf, vref, band)
        print(f"pull-{edge} ({device}): gate {found.gate_ns:.2f} ns (sizer {driver['gate_ns']:.2f} ns), "
              f"{currents[edge] * 1e3:.3f} mA from {vref} V to the knee at {found.knee_v:.3f} V in {found.slew_ns:.2f} ns, "
              f"{resistance:.0f} ohm x {load.load_pf:.3f} pF down to the band in {found.tail_ns:.2f} ns, "
              f"{found.total_ns:.2f} ns against {settle[f'{edge}_ns']:.2f} ns in the block")
        edges[edge] = found
    return edges


def test_msb_settling_against_gate_slew_and_tail(slow, hand):
    settle, _, _ = slow
    slower = max(hand, key=lambda edge: hand[edge].total_ns)
    print(f"msb_ns {settle['msb_ns']:.2f} ns against the slower hand edge, pull-{slower}, "
          f"{hand[slower].total_ns:.2f} ns: ratio {settle['msb_ns'] / hand[slower].total_ns:.3f}")
    assert hand[slower].total_ns == pytest.approx(settle["msb_ns"], rel=0.2)


@pytest.mark.parametrize("edge", DEVICES)
def test_each_edge_against_its_own_hand_figure(slow, hand, edge):
    settle, _, _ = slow
    print(f"{edge}_ns {settle[f'{edge}_ns']:.2f} ns, hand {hand[edge].total_ns:.2f} ns: "
          f"ratio {settle[f'{edge}_ns'] / hand[edge].total_ns:.3f}")
    assert hand[edge].total_ns == pytest.approx(settle[f"{edge}_ns"], rel=0.2)


def test_top_share_matches_the_bench_step(slow, load):
    # the D9 step on TOP from the extracted capacitances against the step that the bench measured
    settle, _, record = slow
    steps = 2 ** record["inputs"]["bits"] * load.share
    print(f"D9 step on TOP {settle['step_lsb']:.2f} LSB in the block, {steps:.2f} LSB from the extracted load")
    assert steps == pytest.approx(settle["step_lsb"], rel=0.02)


def test_msb_settling_within_a_factor_of_two_of_the_hand_figure(slow):
    settle, drive, record = slow
    driver = record["drivers"][9]
    resistance = max(drive["r_down_d9_ohm"], drive["r_up_d9_ohm"])
    figure = driver["gate_ns"] + math.log(1024) * resistance * driver["load_pf"] * 1e-3
    print(f"msb_ns over the hand figure: {settle['msb_ns'] / figure:.3f}")
    assert 0.5 < settle["msb_ns"] / figure < 2


def test_block_meets_the_sizer_aim(slow):
    # the sizer aims every driver at half of the 20 ns limit
    settle, _, record = slow
    print(f"msb_ns {settle['msb_ns']:.2f} ns in the block, {record['drivers'][9]['settle_ns']:.2f} ns "
          "in the sizer's transient")
    assert settle["msb_ns"] <= 10


def test_sizer_wiring_matches_the_extracted_block(load):
    per_unit = load.wiring_ff / 512
    print(f"D9 bottom-plate wiring {load.wiring_ff:.1f} fF, {per_unit:.3f} fF a unit, sizer {WIRING_FF} fF")
    assert per_unit == pytest.approx(WIRING_FF, rel=0.15)


# saturation currents

SATURATION = " i(vdown)        i(vup)\n -9.08e-04  1.37e-03\n"


def test_saturation_currents_in_the_sense_that_moves_the_plate():
    assert read_saturation(SATURATION) == {"down": pytest.approx(9.08e-4), "up": pytest.approx(1.37e-3)}


@pytest.mark.parametrize("text", ["", " i(vdown)        i(vup)\n", " i(vdown)\n -9.08e-04\n",
                                  " i(vdown)        i(vup)\n -9.08e-04  nan\n",
                                  " i(vdown)        i(vup)\n -9.08e-04  1.3x-03\n"])
def test_missing_or_garbled_operating_point_fails(text):
    with pytest.raises(SettleError):
        read_saturation(text)


@pytest.mark.parametrize("text, edge", [(" i(vdown)        i(vup)\n 9.08e-04  1.37e-03\n", "down"),
                                        (" i(vdown)        i(vup)\n -9.08e-04  -1.37e-03\n", "up"),
                                        (" i(vdown)        i(vup)\n -9.08e-04  0\n", "up")])
def test_device_in_the_wrong_sense_fails(text, edge):
    with pytest.raises(SettleError, match=f"pull-{edge}"):
        read_saturation(text)


def test_operating_point_without_output_fails(monkeypatch):
    monkeypatch.setattr(plumb.settling, "run_ngspice", lambda deck, outputs: {"sat.txt": ""})
    with pytest.raises(SettleError):
        saturation_currents("sky130A", read_sizing(ROOT / "records/cdac10.toml")["drivers"][9])


def test_record_output_devices_at_the_settling_corner():
    # both devices of the committed D9 driver, one finger each repeated as drawn
    driver = read_sizing(ROOT / "records/cdac10.toml")["drivers"][9]
    deck = plumb.settling.saturation_deck("sky130A", driver)
    assert deck.count("sky130_fd_pr__nfet_01v8_lvt") == driver["wn_fingers"]
    assert deck.count("sky130_fd_pr__pfet_01v8_lvt") == driver["wp_fingers"]
    currents = saturation_currents("sky130A", driver)
    print(f"D9 saturation current at ss: nfet {currents['down'] * 1e3:.3f} mA, pfet {currents['up'] * 1e3:.3f} mA")
    for edge, resistance in (("down", driver["r_down_ohm"]), ("up", driver["r_up_ohm"])):
        knee = currents[edge] * resistance
        print(f"pull-{edge} knee {knee:.3f} V")
        assert 0.1 < knee < CORNERS["settle"][3] / 2


# one edge by hand

def test_edge_in_slewing_and_tail():
    # 1 mA on 3 pF from 1.2 V to 0.3 V, then 300 ohm x 3 pF from 0.3 V to 1 mV
    found = edge_ns(1.0, 1e-3, 300, 3.0, 1.2, 1e-3)
    assert found.knee_v == pytest.approx(0.3)
    assert found.slew_ns == pytest.approx(2.7)
    assert found.tail_ns == pytest.approx(0.9 * math.log(300))
    assert found.total_ns == pytest.approx(1.0 + 2.7 + 0.9 * math.log(300))


def test_edge_that_never_saturates_is_all_tail():
    # a knee just past the step starts the tail on the whole step
    found = edge_ns(1.0, 4.0001e-3, 300, 3.0, 1.2, 1e-3)
    assert found.knee_v == 1.2
    assert found.slew_ns == 0
    assert found.tail_ns == pytest.approx(0.9 * math.log(1200))


def test_knee_just_under_the_band_has_no_tail():
    found = edge_ns(1.0, 0.999e-3 / 300, 300, 3.0, 1.2, 1e-3)
    assert found.tail_ns == 0
    assert found.slew_ns == pytest.approx(3e-12 * (1.2 - 0.999e-3) / (0.999e-3 / 300) * 1e9)


def test_edges_order_by_current():
    # the weaker device slews longer, in either order of the two
    strong, weak = edge_ns(1.0, 1.4e-3, 310, 2.86, 1.08, 1e-3), edge_ns(1.0, 0.9e-3, 317, 2.86, 1.08, 1e-3)
    assert weak.total_ns > strong.total_ns
    assert edge_ns(1.0, 0.9e-3, 310, 2.86, 1.08, 1e-3).total_ns > edge_ns(1.0, 1.4e-3, 317, 2.86, 1.08, 1e-3).total_ns


@pytest.mark.parametrize("arguments", [(0, 1e-3, 300, 3, 1.2, 1e-3), (1, -1e-3, 300, 3, 1.2, 1e-3),
                                       (1, 1e-3, 0, 3, 1.2, 1e-3), (1, 1e-3, 300, math.nan, 1.2, 1e-3),
                                       (1, 1e-3, 300, 3, 1.2, 0), (1, 1e-3, 300, 3, 1.2, 1.2),
                                       (1, 1e-3, 300, 3, 1.2, 1.2001)])
def test_edge_without_a_figure_fails(arguments):
    with pytest.raises(SettleError):
        edge_ns(*arguments)


# load of the bottom plate

PLATES = """* two-bit array
.subckt pair TOP b1 b0 VSS
X0 TOP b1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 b1 TOP sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X2 TOP b0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X3 TOP VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 hold VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 b1 g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Cw0 TOP b1 1e-15
Cw1 b1 VSS 2e-15
Cw2 b0 b1 0.5e-15
Cw3 TOP VSS 3e-15
Cw4 b0 VSS 7e-15
.ends pair
"""


def test_bottom_plate_load_of_a_small_array():
    load = bottom_plate_load(PLATES, "pair", "b1", "TOP", 10.0, 1.0)
    assert (load.couple_ff, load.rest_ff, load.wiring_ff) == pytest.approx((21, 23, 2.5))
    assert load.share == pytest.approx(21 / 44)
    assert load.load_pf == pytest.approx((21 * 23 / 44 + 2.5) / 1000)
    other = bottom_plate_load(PLATES, "pair", "b0", "top", 10.0, 1.0)
    assert (other.couple_ff, other.rest_ff, other.wiring_ff) == pytest.approx((10, 34, 7.5))


@pytest.mark.parametrize("old, new", [("Cw1 b1 VSS 2e-15", "Cw1 b1 VSS 2f-15"), ("Cw1 b1 VSS 2e-15", "Cw1 b1"),
                                      ("X2 TOP b0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
                                       "X2 TOP b0 sky130_fd_pr__cap_mim_m3_1 l=1 w=1.005"),
                                      ("X0 TOP b1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
                                       "X0 TOP b1 sky130_fd_pr__cap_mim_m3_1 l=1"),
                                      (".ends pair\n", ""), (".subckt pair", ".subckt pairs"),
                                      ("* two-bit array\n", "* two-bit array\n.subckt pair TOP\n.ends\n")])
def test_garbled_netlist_fails(old, new):
    assert old in PLATES
    with pytest.raises(SettleError):
        bottom_plate_load(PLATES.replace(old, new), "pair", "b1", "TOP", 10.0, 1.0)


def test_plate_without_units_fails():
    with pytest.raises(SettleError, match="0 plates"):
        bottom_plate_load(PLATES, "pair", "b2", "TOP", 10.0, 1.0)


# gate delay in the bench deck

BENCH = "* bench\n.include cells.spice\nxdut d g cdac\n.control\ntran 0.01n 100n\nwrdata settle.txt v(top)\n.endc\n.end\n"


def test_gate_deck_writes_the_gate(tmp_path):
    deck = gate_deck(BENCH, tmp_path / "cells.spice", "d9", "xdut.xd9_g")
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert "wrdata gate.txt v(d9) v(xdut.xd9_g) v(vref)" in deck
    assert "settle.txt" not in deck


@pytest.mark.parametrize("bench", [BENCH.replace("wrdata settle.txt v(top)\n", ""),
                                   BENCH.replace("wrdata settle.txt v(top)\n", "wrdata a.txt v(a)\nwrdata b.txt v(b)\n"),
                                   BENCH.replace(".include cells.spice\n", "")])
def test_gate_deck_without_one_output_fails(tmp_path, bench):
    with pytest.raises(SettleError):
        gate_deck(bench, tmp_path / "cells.spice", "d9", "xdut.xd9_g")


def waveform(path, gate):
    rows = [" time v(d9) v(xdut.xd9_g) v(vref)"]
    for index, time in enumerate(range(0, 60)):
        level = 1.0 if 10 <= time < 30 else 0.0
        rows.append(f" {time}e-9 {level} {gate(time)} 1.0")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_gate_delays_of_both_edges(tmp_path):
    # the input steps at 9.5 ns and 29.5 ns, the gate at 12.5 ns and 31.5 ns
    path = waveform(tmp_path / "gate.txt", lambda time: 0.0 if 13 <= time < 32 else 1.0)
    delays = read_gate_delays(path, "d9", "xdut.xd9_g")
    assert delays == {"up": pytest.approx(3.0), "down": pytest.approx(2.0)}


@pytest.mark.parametrize("gate", [lambda time: 1.0, lambda time: 0.0 if time >= 13 else 1.0,
                                  lambda time: 0.0 if 35 <= time < 50 else 1.0])
def test_gate_that_does_not_follow_fails(tmp_path, gate):
    with pytest.raises(SettleError):
        read_gate_delays(waveform(tmp_path / "gate.txt", gate), "d9", "xdut.xd9_g")


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(SettleError):
        read_gate_delays(tmp_path / "gate.txt", "d9", "xdut.xd9_g")
    path = waveform(tmp_path / "gate.txt", lambda time: 0.0 if 13 <= time < 32 else 1.0)
    path.write_text(path.read_text().replace(" 1.0\n", " l.0\n", 1))
    with pytest.raises(SettleError):
        read_gate_delays(path, "d9", "xdut.xd9_g")
    with pytest.raises(SettleError):
        read_gate_delays(path.with_name("none.txt"), "d9", "xdut.xd9_g")
    with pytest.raises(SettleError):
        gate_delays(tmp_path / "nowhere", "d9", "xdut.xd9_g")
