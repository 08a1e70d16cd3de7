# Comparator input pair sizing

import math
import tomllib
from pathlib import Path

import pytest

from plumb import comparator
from plumb import comparator_size as sizer
from plumb.cli import main
from plumb.comparator import PAIR_FINGER_MIN_UM, read_comparator
from plumb.kit import corner_header
from plumb.records import RecordError
from plumb.switches import table

ROOT = Path(__file__).parent.parent
CDAC = ROOT / "records" / "cdac10.toml"
KIT = "sky130A"
TRIAL = {"n": 9.2, "p": 12.5}
TRIAL_ARGUMENTS = ["--a-vt-n", "9.2", "--a-vt-p", "12.5"]

# stated latch sensitivities at a pair finger of 3.92 um, falling slowly as the pair widens
SENSITIVITY = {"latch_n": (0.1436, 0.25), "latch_p": (0.0619, 0.45)}
FINGER_UM = 3.92

# stated off-line charge per um2 of gate and LSB of charge at each corner, fC
CHARGE = {"tt": (0.0681, 8.0607), "ss": (0.0527, 8.8846), "ff": (0.0837, 7.1658)}


def stated_shifts(finger):
    trips = {"none": 0.0, "pair": -1000.0}
    for role, (value, power) in SENSITIVITY.items():
        trips[role] = -1000.0 * value * (FINGER_UM / finger) ** power
    return sizer.Shifts(finger, trips)


def stated_corners(kit, bits, side_um, fingers, finger):
    corners = {}
    for name, (per_area, lsb) in CHARGE.items():
        areas = [sizer.pair_area(value) for value in fingers]
        corners[name] = sizer.Corner(name, 6.0, lsb * 1024 / sizer.CORNERS[name][3], lsb,
                                     tuple(per_area * area for area in areas), (50.0, 100.0),
                                     {"edge_high": 60.0, "edge_low": 61.0, "cycle_high": -0.3, "cycle_low": -0.2})
    return corners


@pytest.fixture
def stated(monkeypatch):
    """The sizer with stated trip points and corner figures in place of ngspice."""
    monkeypatch.setattr(sizer, "measure_shifts", lambda kit, finger: stated_shifts(finger))
    monkeypatch.setattr(sizer, "measure_corners", stated_corners)


def stated_latch(finger=FINGER_UM):
    return sizer.latch_terms(stated_shifts(finger), TRIAL)


def total_mv(finger, latch):
    return sizer.SIGMAS * sizer.predicted_offset(sizer.pair_area(finger), TRIAL["n"], latch).sigma_mv


def run(argv, capsys):
    code = main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err.strip()


# gate charge off the line against the gate capacitance

def cgg_deck(corner, finger, voltages):
    process, passives, temp, vdd = sizer.CORNERS[corner]
    lines = [f"* total gate capacitance of a reset pair device at {corner}",
             corner_header(KIT, process, passives, temp).rstrip(), f"vdd vdd 0 {vdd}"]
    names = []
    for index, voltage in enumerate(voltages):
        lines += [f"vg{index} g{index} 0 {voltage}",
                  f"xm{index} vdd g{index} vdd 0 sky130_fd_pr__nfet_01v8_lvt w={finger * comparator.PAIR_FINGERS:g} "
                  f"l={comparator.PAIR_L_UM:g} nf={comparator.PAIR_FINGERS}"]
    lines += [".control", "op"]
    for index in range(len(voltages)):
        for part in ("cgg", "cgso", "cgdo"):
            lines.append(f"let {part}{index} = @m.xm{index}.msky130_fd_pr__nfet_01v8_lvt[{part}]")
            names.append(f"{part}{index}")
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata cap.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def quadratic_off_line(voltages, capacitances_ff, vdd, steps=sizer.RAMP_STEPS):
    """Charge off the line of a quadratic C(V) through three points, integrated over 0 to VDD."""
    (v0, v1, v2), (c0, c1, c2) = voltages, capacitances_ff
    a = ((c2 - c0) / (v2 - v0) - (c1 - c0) / (v1 - v0)) / (v2 - v1)
    b = (c1 - c0) / (v1 - v0) - a * (v0 + v1)
    c = c0 - a * v0 ** 2 - b * v0
    grid = [vdd * index / steps for index in range(steps + 1)]
    charges = [a * v ** 3 / 3 + b * v ** 2 / 2 + c * v for v in grid]
    return sizer.off_line(grid, charges)[0]


def agrees(value, reference, share=0.3):
    return abs(value - reference) <= share * abs(reference)


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_gate_charge_off_line_matches_the_gate_capacitance(corner):
    vdd = sizer.CORNERS[corner][3]
    finger = 6.5
    measured = sizer.measure_corner(KIT, corner, 10, 1.635, [finger, 2 * finger], finger)
    voltages = [0.0, vdd / 2, vdd]
    deck, names = cgg_deck(corner, finger, voltages)
    values = table(sizer.run_deck(KIT, deck, ["cap.txt"])["cap.txt"], names)
    capacitances = [sum(values[f"{part}{index}"] for part in ("cgg", "cgso", "cgdo")) * 1e15 for index in range(3)]
    reference = quadratic_off_line(voltages, capacitances, vdd)
    print(f"{corner}: {measured.off_line_fc[0]:.4f} fC off the line from the ramp, {reference:.4f} fC from cgg "
          f"at {', '.join(f'{value:.2f}' for value in capacitances)} fF")
    assert agrees(measured.off_line_fc[0], reference)

    # a figure just past the 30% either side must fail the comparison
    assert not agrees(reference * 1.31, reference)
    assert not agrees(reference * 0.69, reference)
    assert agrees(reference * 1.29, reference)


def test_off_line_of_a_straight_line_is_zero_and_of_a_parabola_a_sixth():
    grid = [index / 256 for index in range(257)]
    assert sizer.off_line(grid, [3 * v + 1 for v in grid])[0] == pytest.approx(0, abs=1e-12)
    assert sizer.off_line(grid, [v * v for v in grid])[0] == pytest.approx(1 / 6, rel=1e-2)


@pytest.mark.parametrize("voltages, charges, message", [
    ([0, 1], [0, 1], "too few"),
    ([0.5, 0.5, 0.5], [1, 2, 3], "single gate voltage"),
])
def test_off_line_refuses_a_sweep_it_cannot_fit(voltages, charges, message):
    with pytest.raises(sizer.PairError, match=message):
        sizer.off_line(voltages, charges)


# the window between the floor and the cap

def test_window_refuses_just_under_the_opening_budget_and_accepts_just_over():
    cap = 34.24
    latch = stated_latch(4.28)
    opening = sizer.opening_budget(cap, 0.0, TRIAL["n"], latch)
    print(f"stated cap {cap} um2 opens at {opening:.6f} LSB")
    for budget, expected in ((opening * (1 - 1e-6), False), (opening * (1 + 1e-6), True)):
        finger = sizer.floor_finger(sizer.aim_mv(budget), 0.0, TRIAL["n"], latch)
        floor = sizer.pair_area(finger)
        print(f"  {budget:.6f} LSB: floor {floor:.3f} um2, open {sizer.window_open(floor, cap)}")
        assert sizer.window_open(floor, cap) == expected


def test_window_through_the_command_line(stated, tmp_path, capsys):
    output = tmp_path / "pair.toml"
    argv = ["size", "--comparator", "--cdac", str(CDAC), *TRIAL_ARGUMENTS, "-o", str(output)]
    code, out, error = run([*argv, "--offset-budget", "5"], capsys)
    print(f"5 LSB: exit {code}: {error}")
    assert code == 3 and "window is empty at 5 LSB" in error and not output.exists()
    assert "empty: the offset floor" in out
    opening = float(error.split("a budget of ")[1].split(" LSB")[0])

    # the printed budget is rounded up, so it and a hair under the unrounded one bracket the opening
    code, _, error = run([*argv, "--offset-budget", f"{opening:.2f}"], capsys)
    print(f"{opening:.2f} LSB: exit {code}")
    assert code == 0 and output.exists()
    record = read_comparator(output)
    window = record["window"]
    assert window["floor_um2"] <= window["cap_um2"]
    exact = window["opening_budget_lsb"]
    output.unlink()
    code, _, error = run([*argv, "--offset-budget", f"{exact * (1 - 1e-6):.9f}"], capsys)
    print(f"{exact * (1 - 1e-6):.9f} LSB: exit {code}")
    assert code == 3 and not output.exists()
    code, _, _ = run([*argv, "--offset-budget", f"{exact * (1 + 1e-6):.9f}"], capsys)
    assert code == 0 and output.exists()


def test_record_holds_every_table_and_the_devices(stated, tmp_path, capsys):
    output = tmp_path / "pair.toml"
    code, _, _ = run(["size", "--comparator", "--cdac", str(CDAC), *TRIAL_ARGUMENTS, "--offset-budget", "7",
                      "-o", str(output)], capsys)
    assert code == 0
    text = output.read_text()
    assert text.startswith("# Generated by plumb size --comparator")
    assert "run it again rather than editing this file" in text.splitlines()[0]
    record = tomllib.loads(text)
    for name in ("inputs", "pair", "window", "offset", "gate_charge", "kickback"):
        assert name in record, name
    assert record["inputs"]["a_vt_n_source"] == "given: --a-vt-n"
    assert set(record["window"]) >= {"floor_um2", "cap_um2", "aim_lsb", "cap_corner"}
    devices = read_comparator(output)["devices"]
    assert [device.finger_um for device in devices if device.role == "pair"] == [record["pair"]["finger_um"]] * 2
    print(f"7 LSB: floor {record['window']['floor_um2']} um2, cap {record['window']['cap_um2']:.3f} um2")


@pytest.mark.parametrize("share, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_cap_needs_the_charge_in_proportion_to_the_area(share, passes):
    corners = stated_corners(KIT, 10, 1.635, [4.0, 8.0], 4.0)
    first = corners["ff"]
    corners["ff"] = sizer.Corner("ff", first.unit_ff, first.top_ff, first.charge_lsb_fc,
                                 (first.off_line_fc[0], first.off_line_fc[1] * share), first.mean_ff,
                                 first.kickback_fc)
    areas = [sizer.pair_area(4.0), sizer.pair_area(8.0)]
    if passes:
        caps, proportions = sizer.cap_area(corners, areas)
        assert proportions["ff"] == pytest.approx(share)
    else:
        with pytest.raises(sizer.PairError, match="proportion"):
            sizer.cap_area(corners, areas)


# the floor is the least area

def test_floor_is_the_least_grid_finger_meeting_the_aim():
    latch = stated_latch()
    aim = sizer.aim_mv(7)
    finger = sizer.floor_finger(aim, 0.0, TRIAL["n"], latch)
    narrower = round(finger - sizer.GRID_UM, 6)
    print(f"stated latch: floor {finger} um meets with {total_mv(finger, latch):.5f} mV, "
          f"{narrower} um gives {total_mv(narrower, latch):.5f} mV against {aim:.5f} mV")
    assert total_mv(finger, latch) <= aim < total_mv(narrower, latch)


def test_floor_with_a_mean_is_wider():
    latch = stated_latch()
    aim = sizer.aim_mv(7)
    assert sizer.floor_finger(aim, 0.2, TRIAL["n"], latch) > sizer.floor_finger(aim, 0.0, TRIAL["n"], latch)


def test_floor_stops_at_the_least_finger():
    finger = sizer.floor_finger(sizer.aim_mv(200), 0.0, TRIAL["n"], {})
    assert finger == PAIR_FINGER_MIN_UM


def test_floor_refuses_where_the_latch_alone_passes_the_aim():
    latch = {"latch_n": 2.0, "latch_p": 1.0}
    just_over = sizer.SIGMAS * math.hypot(2.0, 1.0) * 1.001
    just_under = sizer.SIGMAS * math.hypot(2.0, 1.0) * 0.999
    assert sizer.floor_finger(just_over, 0.0, TRIAL["n"], latch) is not None
    assert sizer.floor_finger(just_under, 0.0, TRIAL["n"], latch) is None


def test_search_finds_the_least_finger_with_the_latch_measured_there():
    aim = sizer.aim_mv(7)
    chosen, narrower, measured = sizer.search_floor(stated_shifts, aim, TRIAL)
    print(f"search: {chosen.finger_um} um after {len(measured)} runs, at {sorted(measured)}")

    # scan the grid with the latch at each finger
    step = round(PAIR_FINGER_MIN_UM / sizer.GRID_UM)
    while sizer.margin_mv(stated_shifts(round(step * sizer.GRID_UM, 6)), aim, TRIAL) < 0:
        step += 1
    assert chosen.finger_um == round(step * sizer.GRID_UM, 6)
    assert narrower.finger_um == round(chosen.finger_um - sizer.GRID_UM, 6)
    assert sizer.margin_mv(narrower, aim, TRIAL) < 0 <= sizer.margin_mv(chosen, aim, TRIAL)
    assert len(measured) <= sizer.SIZING_ROUNDS


def test_search_gives_up_after_its_count_of_runs():
    with pytest.raises(sizer.PairError, match="within 3 trip point runs"):
        sizer.search_floor(stated_shifts, sizer.aim_mv(7), TRIAL, rounds=3)


# records that the sizer reads

def fit_record(tmp_path, text, name="fit.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


GOOD_FIT = "# Generated by plumb fit --device nfet_01v8_lvt\n\n[inputs]\ndevice = \"nfet_01v8_lvt\"\n\n" \
           "[fit]\na_vt_mv_um = 9.1\n"


@pytest.mark.parametrize("text, message", [
    (GOOD_FIT.replace("a_vt_mv_um = 9.1", "a_vt_mv_um = = 9.1"), "not a readable record"),
    (GOOD_FIT.replace("# Generated by plumb fit", "# Written by hand"), "does not begin with the line"),
    (GOOD_FIT.replace("a_vt_mv_um = 9.1", "sigma = 9.1"), "has no a_vt_mv_um"),
    (GOOD_FIT.replace("a_vt_mv_um = 9.1", 'a_vt_mv_um = "9.1"'), "is not a float"),
    (GOOD_FIT.replace("a_vt_mv_um = 9.1", "a_vt_mv_um = 0.0"), "must be above zero"),
    (GOOD_FIT.replace('device = "nfet_01v8_lvt"', 'device = "pfet_01v8_lvt"'), "fits 'pfet_01v8_lvt'"),
    (GOOD_FIT.split("[fit]")[0], "has no \\[fit\\] table"),
    (GOOD_FIT.replace('device = "nfet_01v8_lvt"', 'kit = "nokit"'), "fitted on nokit, not sky130A"),
])
def test_garbled_fit_record_fails(tmp_path, text, message):
    path = fit_record(tmp_path, text)
    with pytest.raises(RecordError, match=message) as caught:
        sizer.read_coefficient(path, "nfet_01v8_lvt", None, "--a-vt-n")
    print(f"fit record: {caught.value}")


def test_fit_record_just_above_zero_is_taken(tmp_path):
    path = fit_record(tmp_path, GOOD_FIT.replace("a_vt_mv_um = 9.1", "a_vt_mv_um = 1e-9"))
    assert sizer.read_coefficient(path, "nfet_01v8_lvt", None, "--a-vt-n").mv_um == 1e-9
    good = sizer.read_coefficient(fit_record(tmp_path, GOOD_FIT), "nfet_01v8_lvt", None, "--a-vt-n")
    assert good.mv_um == 9.1 and good.source.startswith("fitted: ")

    # the committed fits, whichever figures they hold
    for name, model in (("nfet_lvt_fit.toml", "nfet_01v8_lvt"), ("pfet_lvt_fit.toml", "pfet_01v8_lvt")):
        coefficient = sizer.read_coefficient(ROOT / "records" / name, model, None, "--a-vt-n")
        print(f"{name}: {coefficient.mv_um:.4f} mV.um, {coefficient.source}")
        assert coefficient.mv_um > 0


@pytest.mark.parametrize("value, passes", [(0.0, False), (-1.0, False), (math.nan, False), (1e-9, True)])
def test_given_coefficient_must_be_positive(value, passes):
    if passes:
        assert sizer.read_coefficient("nowhere.toml", "nfet_01v8_lvt", value, "--a-vt-n").mv_um == value
    else:
        with pytest.raises(RecordError, match="--a-vt-n must be a positive number"):
            sizer.read_coefficient("nowhere.toml", "nfet_01v8_lvt", value, "--a-vt-n")


def test_missing_fit_record_fails_on_the_command_line(tmp_path, capsys):
    code, _, error = run(["size", "--comparator", "--cdac", str(CDAC), "--fit-n", str(tmp_path / "none.toml"),
                          "--a-vt-p", "12.5", "-o", str(tmp_path / "pair.toml")], capsys)
    print(f"missing fit record: {error}")
    assert code == 2 and "no fit record of nfet_01v8_lvt" in error and "--a-vt-n" in error


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.index("side_um = 1.635") + len("side_um =")], "not a readable record"),
    (lambda text: text.replace("# Generated by plumb size", "# Copied"), "does not begin with the line"),
    (lambda text: text.replace("side_um = 1.635", "side_um = 0.0"), "has no area"),
])
def test_garbled_cdac_record_fails_on_the_command_line(tmp_path, capsys, edit, message):
    path = tmp_path / "cdac.toml"
    path.write_text(edit(CDAC.read_text()))
    code, _, error = run(["size", "--comparator", "--cdac", str(path), *TRIAL_ARGUMENTS,
                          "-o", str(tmp_path / "pair.toml")], capsys)
    print(f"CDAC record: {error}")
    assert code == 2 and message in error and not (tmp_path / "pair.toml").exists()


def test_missing_cdac_record_fails_on_the_command_line(tmp_path, capsys):
    code, _, error = run(["size", "--comparator", "--cdac", str(tmp_path / "none.toml"), *TRIAL_ARGUMENTS,
                          "-o", str(tmp_path / "pair.toml")], capsys)
    print(f"missing CDAC record: {error}")
    assert code == 2 and "there is no sizing record" in error


@pytest.mark.parametrize("argv, message", [
    (["size", "--comparator", "--bits", "8"], "--comparator takes none of --bits"),
    (["size", "--comparator", "--fit=records/mim_fit.toml"], "--comparator takes none of --fit"),
    (["size", "--offset-budget", "5"], "--offset-budget belong to --comparator"),
])
def test_options_of_the_other_sizer_are_refused(capsys, argv, message):
    code, _, error = run(argv, capsys)
    assert code == 2 and message in error


def test_comparator_refuses_a_kit_that_is_not_here(tmp_path, capsys):
    code, _, error = run(["size", "--comparator", "--kit", "nokit", "--cdac", str(CDAC), *TRIAL_ARGUMENTS,
                          "-o", str(tmp_path / "pair.toml")], capsys)
    print(f"--kit nokit: {error}")
    assert code == 2 and "nokit" in error


# trip point bisection logs

def bisection_log(trips, names=sizer.SHIFTS, span=sizer.SPAN_STEPS, halvings=sizer.HALVINGS, both=None):
    """The log that the trip deck writes for comparators whose trip points sit at the given steps."""
    lines = ["trip points in steps of 0.1 uV"]
    for name in names:
        trip = trips[name]

        def decide(units):
            high = units > trip if both is None else both
            return "1.08 3e-05" if high else "3e-05 1.08"

        lines += [f"end {name} {-span} {decide(-span)}", f"end {name} {span} {decide(span)}"]
        low, high = -span, span
        for _ in range(halvings):
            middle = (low + high) // 2
            lines.append(f"step {name} {middle} {decide(middle)}")
            if middle > trip:
                high = middle
            else:
                low = middle
    return "\n".join(lines + ["done"]) + "\n"


TRIPS = {"none": -0.5, "pair": -10000.5, "latch_n": -1436.5, "latch_p": -619.5}


def test_bisection_log_gives_the_trip_points():
    trips = sizer.read_trips(bisection_log(TRIPS))
    assert trips == {name: value * sizer.STEP_UV for name, value in TRIPS.items()}
    shifts = sizer.Shifts(4.0, trips)
    assert shifts.sensitivity("pair") == pytest.approx(1.0)
    assert shifts.sensitivity("latch_n") == pytest.approx(0.1436)


@pytest.mark.parametrize("both", [True, False])
def test_bisection_fails_where_the_output_never_changes(both):
    with pytest.raises(sizer.PairError, match="output never changes") as caught:
        sizer.read_trips(bisection_log(TRIPS, both=both))
    print(f"never changes: {caught.value}")


def test_bisection_fails_where_the_output_changes_the_wrong_way():
    text = bisection_log(TRIPS).replace(f"end none {-sizer.SPAN_STEPS} 3e-05 1.08",
                                        f"end none {-sizer.SPAN_STEPS} 1.08 3e-05")
    text = text.replace(f"end none {sizer.SPAN_STEPS} 1.08 3e-05", f"end none {sizer.SPAN_STEPS} 3e-05 1.08")
    with pytest.raises(sizer.PairError, match="wrong way round"):
        sizer.read_trips(text)


def garble_value(text):
    return text.replace("step latch_n 0 ", "step latch_n 0x ", 1)


def garble_number(text):
    lines = text.splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    return "\n".join(lines) + "\n"


def cut_short(text):
    return "\n".join(text.splitlines()[:30]) + "\n"


def drop_step(text):
    lines = text.splitlines()
    return "\n".join(lines[:10] + lines[11:]) + "\n"


def wrong_step(text):
    lines = text.splitlines()
    word = lines[8].split()
    word[2] = str(int(word[2]) + 1)
    lines[8] = " ".join(word)
    return "\n".join(lines) + "\n"


def half_line(text):
    lines = text.splitlines()
    lines[12] = lines[12][:12]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("garble, message", [
    (garble_value, "garbled line"), (garble_number, "garbled line"), (cut_short, "ends before"),
    (drop_step, "holds 79 decisions"), (wrong_step, "was due"), (half_line, "garbled line"),
    (lambda text: "", "ends before"),
])
def test_bisection_fails_on_a_garbled_log(garble, message):
    with pytest.raises(sizer.PairError, match=message) as caught:
        sizer.read_trips(garble(bisection_log(TRIPS)))
    print(f"{garble.__name__}: {caught.value}")


# a trip of whole steps t closes on t to t + 1, which reads s = |t + 1| / 10000 against the unshifted -0.5
@pytest.mark.parametrize("trip, passes", [(-10500, True), (-10502, False), (-9502, True), (-9500, False)])
def test_pair_shift_must_read_one_millivolt(monkeypatch, trip, passes):
    trips = dict(TRIPS, pair=trip)
    monkeypatch.setattr(sizer, "run_deck", lambda kit, deck, outputs: {"trip.txt": bisection_log(trips)})
    if passes:
        assert sizer.measure_shifts(KIT, 4.0).sensitivity("pair") == pytest.approx(abs(trip + 1) / 10000)
    else:
        with pytest.raises(sizer.PairError, match="cannot be trusted"):
            sizer.measure_shifts(KIT, 4.0)


def test_trip_deck_in_ngspice():
    shifts = sizer.measure_shifts(KIT, FINGER_UM)
    print(f"{FINGER_UM} um: unshifted {shifts.systematic_mv:+.5f} mV, s pair {shifts.sensitivity('pair'):.4f}, "
          f"s latch_n {shifts.sensitivity('latch_n'):.4f}, s latch_p {shifts.sensitivity('latch_p'):.4f}")
    # the schematic is symmetric, so the unshifted trip point is the run's own jitter of about 20 uV
    assert abs(shifts.systematic_mv) < 0.05
    assert 0.01 < shifts.sensitivity("latch_p") < shifts.sensitivity("latch_n") < 0.5


def test_top_wiring_of_the_extracted_array():
    assert sizer.top_wiring_ff(10) == pytest.approx(7178 - 1024 * 6.665)
    assert sizer.top_wiring_ff(9) == pytest.approx(sizer.top_wiring_ff(10) / 2)

