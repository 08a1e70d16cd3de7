# Comparator input pair sizing

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import comparator
from .comparator_posts import PostError, integration, split_rows, supply
from .kit import DEFAULT_KIT, combined, corner_header, run_ngspice
from .records import RecordError, need, read_generated, read_sizing
from .switches import SizeError, table

WORKERS = 2

# corners of the comparator's rows: process, passives, temperature in C and VDD, with VREF at VDD
CORNERS = {"tt": ("tt", "typical", 27, 1.2), "ss": ("ss", "high", 85, 1.08), "ff": ("ff", "low", -40, 1.32)}
OFFSET_CORNER = "ss"

# one bit cycle, CLK high from 20 ns to 60 ns
CYCLE_NS = 80.0
CLOCK_RISE_NS = 20.0
CLOCK_FALL_NS = 60.0
EDGE_NS = 0.1
DECIDED_NS = 59.5

# offset budget in LSB at three sigma, and the share of it that the sizer aims at
BUDGET_LSB = 5.0
SIGMAS = 3.0
AIM_SHARE = 0.8
GRID_UM = 0.005

# trip points in steps of 0.1 uV, bisected from +-13.1 mV down to one step
STEP_UV = 0.1
SHIFT_STEPS = 10000
SPAN_STEPS = 2 ** 17
HALVINGS = 18
SHIFTS = ("none", "pair", "latch_n", "latch_p")
LATCH_ROLES = ("latch_n", "latch_p")

# The pair's own 1 mV must move the trip point by 1 mV, so a deck that reads it further off is wrong.
# A trip point moves by about 20 uV with the time step and tolerances of the run, which reads the
# pair's 1 mV as 0.979 mV at 3.65 um fingers, so the check allows 5%.
PAIR_TOLERANCE = 0.05

# trip point runs of the floor search, and doublings of the pair while no pair meets the aim
SIZING_ROUNDS = 16
WIDENINGS = 4

# gate charge of the reset pair over the input range, and its share of the INL limit
RAMP_STEPS = 256
RAMP_NS = 1000.0
RAMP_STEP_NS = 1.0
INL_SHARE_LSB = 0.4
PROPORTION_TOLERANCE = 0.1
MHZ = 1e6

# The extracted cdac10 array put 7,178 fF on TOP against 1024 units of 6.665 fF, and the rest is
# TOP's wiring. A different resolution takes the same wiring per unit.
EXTRACTED_TOP_FF = 7178.0
EXTRACTED_UNIT_FF = 6.665
EXTRACTED_UNITS = 1024

NOISE_BENCH = Path(__file__).parent.parent / "benches" / "noise.sp"
NOISE_END = "* The trip point by bisection"

FIT_N = "records/nfet_lvt_fit.toml"
FIT_P = "records/pfet_lvt_fit.toml"
CDAC_RECORD = "build/records/cdac10.toml"


class PairError(SizeError):
    pass


@dataclass(frozen=True)
class Coefficient:
    mv_um: float
    source: str


@dataclass(frozen=True)
class Shifts:
    finger_um: float
    trips_uv: dict

    @property
    def systematic_mv(self):
        return self.trips_uv["none"] / 1000

    def sensitivity(self, name):
        return abs(self.trips_uv[name] - self.trips_uv["none"]) / (SHIFT_STEPS * STEP_UV)


@dataclass(frozen=True)
class Offset:
    pair_mv: float
    latch_mv: dict

    @property
    def sigma_mv(self):
        return math.sqrt(self.pair_mv ** 2 + sum(term ** 2 for term in self.latch_mv.values()))


def lsb_mv(corner):
    return CORNERS[corner][3] / 1024 * 1000


def run_deck(kit, deck, outputs):
    """Run one deck with the kit's ngspice settings and one thread, and return the text of each output."""
    # take the kit's settings, which give nf its BSIM meaning
    spinit = combined(kit) / "spinit"
    settings = spinit.read_text() if spinit.is_file() else ""
    return run_ngspice(deck, outputs, settings=settings)


# inputs

def read_coefficient(path, model, given, option, kit=DEFAULT_KIT):
    """A_VT of a device pair in mV.um, given on the command line or from the device's fit record."""
    if given is not None:
        if not math.isfinite(given) or given <= 0:
            raise RecordError(f"{option} must be a positive number of mV.um, not {given:g}")
        return Coefficient(float(given), f"given: {option}")
    path = Path(path)
    if not path.exists():
        raise RecordError(f"there is no fit record of {model} at {path}; run plumb fit --device {model}, "
                          f"or give {option}")
    record = read_generated(path, "fit", f"{model} fit")
    fit, inputs = record.get("fit"), record.get("inputs")
    if not isinstance(fit, dict):
        raise RecordError(f"{path} has no [fit] table")
    inputs = inputs if isinstance(inputs, dict) else {}
    if inputs.get("device", model) != model:
        raise RecordError(f"{path} fits {inputs['device']!r}, not {model}")
    if inputs.get("kit", kit) != kit:
        raise RecordError(f"{path} was fitted on {inputs['kit']}, not {kit}")
    value = need(fit, "a_vt_mv_um", float, f"{path} [fit]")
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"{path} [fit]: a_vt_mv_um = {value:g} must be above zero")

    # name the fit's range and samples where the record gives them
    source = f"fitted: {path}, {value:.4f} mV.um"
    if isinstance(fit.get("low_mv_um"), float) and isinstance(fit.get("high_mv_um"), float):
        source += f" ({fit['low_mv_um']:.4f} to {fit['high_mv_um']:.4f} mV.um)"
    if isinstance(inputs.get("samples"), int) and isinstance(inputs.get("section"), str):
        source += f", {inputs['samples']} samples of section {inputs['section']}"
    return Coefficient(value, source)


def read_cdac(path):
    """Resolution and unit side of the CDAC whose top plate the pair sits on."""
    record = read_sizing(Path(path))
    bits = record["inputs"]["bits"]
    if not 1 <= bits <= 16:
        raise RecordError(f"{path}: {bits} bits is not a CDAC that the comparator serves")
    return bits, record["unit"]["side_um"]


def top_wiring_ff(bits):
    return (EXTRACTED_TOP_FF - EXTRACTED_UNITS * EXTRACTED_UNIT_FF) * 2 ** bits / EXTRACTED_UNITS


# trip point decks

def latch_devices():
    found = {}
    for device in comparator.fixed_devices():
        if device.role in LATCH_ROLES:
            found.setdefault(device.role, []).append(device)
    for role in LATCH_ROLES:
        if len(found.get(role, [])) != 2:
            raise PairError(f"the comparator has {len(found.get(role, []))} {role} devices, not a pair")
    return found


def shifted_subckt(finger_um):
    """The comparator with a source in series with one gate of the input pair and of each latch pair."""
    devices = comparator.devices(finger_um)
    first = {"pair": "MINP", **{role: pair[0].name for role, pair in latch_devices().items()}}
    sources = []
    for index, device in enumerate(devices):
        for name, shifted in first.items():
            if device.name == shifted:
                node = f"{device.gate}_SHIFT_{name.upper()}"
                devices[index] = replace(device, gate=node)
                sources.append(f"vshift_{name} {node} {device.gate} {{shift_{name} * {STEP_UV * 1e-6:g}}}")
    text = comparator.subckt(devices)
    end = f".ends {comparator.CELL}"
    return text.replace(end, "\n".join(sources) + "\n" + end)


def decide_lines(units_text):
    return [f"alterparam units = {units_text}", "reset", f"tran 0.1n {DECIDED_NS + 0.5:g}n",
            f"meas tran outp_v find v(outp) at={DECIDED_NS:g}n",
            f"meas tran outn_v find v(outn) at={DECIDED_NS:g}n"]


def trip_deck(kit, finger_um, corner=OFFSET_CORNER):
    """Trip points of the comparator with no shift and with 1 mV at each shifted gate, one bisection each."""
    process, passives, temp, vdd = CORNERS[corner]
    lines = [f"* sar_comparator trip points at {corner}, pair fingers of {finger_um:g} um, INN at VDD/2",
             corner_header(kit, process, passives, temp).rstrip(),
             shifted_subckt(finger_um).rstrip(),
             f".param vdd = {vdd}", ".param units = 0",
             *(f".param shift_{name} = 0" for name in SHIFTS if name != "none"),
             "vdd vdd 0 {vdd}", "vinn inn 0 {vdd / 2}", "vinp inp 0 {vdd / 2 + units * " + f"{STEP_UV * 1e-6:g}" + "}",
             f"vclk clk 0 pulse(0 {{vdd}} {CLOCK_RISE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
             f"{CLOCK_FALL_NS - CLOCK_RISE_NS - EDGE_NS:g}n {CYCLE_NS:g}n)",
             "xdut inp inn clk outp outn vdd 0 sar_comparator",
             ".control", f'echo "trip points in steps of {STEP_UV:g} uV" > trip.txt']
    for name in SHIFTS:
        lines.append(f"* bisect with 1 mV in series with the {name} gate" if name != "none" else "* bisect unshifted")
        if name != "none":
            lines.append(f"alterparam shift_{name} = {SHIFT_STEPS}")
        lines += [f"set low = {-SPAN_STEPS}", f"set high = {SPAN_STEPS}"]
        for end in (-SPAN_STEPS, SPAN_STEPS):
            lines += decide_lines(str(end))
            lines += [f'echo "end {name} {end} $&outp_v $&outn_v" >> trip.txt', "destroy all"]
        lines += [f"repeat {HALVINGS}", "let middle = floor(($low + $high) / 2)", 'set units = "$&middle"']
        lines += decide_lines("$units")
        lines += [f'echo "step {name} $units $&outp_v $&outn_v" >> trip.txt',
                  "if outp_v > outn_v", "set high = $units", "else", "set low = $units", "end",
                  "destroy all", "end"]
        if name != "none":
            lines.append(f"alterparam shift_{name} = 0")
    lines += ['echo "done" >> trip.txt', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_trips(text, names=SHIFTS, span=SPAN_STEPS, halvings=HALVINGS, step_uv=STEP_UV):
    """Trip point of each bisection in uV, replayed from its log and checked step by step."""
    millivolts = span * step_uv / 1000
    rows = [line.split() for line in text.splitlines()[1:] if line.strip()]
    if not rows or rows[-1] != ["done"]:
        raise PairError("the trip point log ends before its last bisection")
    decisions = []
    for row in rows[:-1]:
        garbled = PairError(f"the trip point log has a garbled line: {' '.join(row)!r}")
        if len(row) != 5 or row[0] not in ("end", "step") or row[1] not in names:
            raise garbled
        try:
            units, outp, outn = float(row[2]), float(row[3]), float(row[4])
        except ValueError:
            raise garbled from None
        if not all(math.isfinite(value) for value in (units, outp, outn)) or units != round(units):
            raise garbled
        decisions.append((row[0], row[1], int(units), outp > outn))

    trips = {}
    per_name = 2 + halvings
    if len(decisions) != per_name * len(names):
        raise PairError(f"the trip point log holds {len(decisions)} decisions, not {per_name * len(names)}")
    for number, name in enumerate(names):
        block = decisions[number * per_name:(number + 1) * per_name]
        if any(entry[1] != name for entry in block):
            raise PairError(f"the trip point log mixes the bisections where {name} was expected")

        # both ends must decide, and the other way round from each other
        (kind_low, _, low, high_at_low), (kind_high, _, high, high_at_high) = block[:2]
        if (kind_low, kind_high, low, high) != ("end", "end", -span, span):
            raise PairError(f"the trip point log does not open the {name} bisection at -{millivolts:g} mV "
                            f"and +{millivolts:g} mV")
        if high_at_low == high_at_high:
            side = "OUTP" if high_at_low else "OUTN"
            raise PairError(f"the comparator's output never changes in the {name} bisection: it decides {side} "
                            f"high at both -{millivolts:g} mV and +{millivolts:g} mV")
        if high_at_low:
            raise PairError(f"the comparator decides the wrong way round in the {name} bisection: "
                            f"OUTP high at -{millivolts:g} mV and OUTN high at +{millivolts:g} mV")

        # replay the halvings
        for kind, _, units, decided_high in block[2:]:
            if kind != "step" or units != (low + high) // 2:
                raise PairError(f"the {name} bisection in the trip point log steps to {units} where "
                                f"{(low + high) // 2} was due")
            if decided_high:
                high = units
            else:
                low = units
        if high - low > 1:
            raise PairError(f"the {name} bisection closed on {low} to {high} steps, wider than one step")
        trips[name] = (low + high) / 2 * step_uv
    return trips


def measure_shifts(kit, finger_um):
    """Trip points at the offset corner for a pair of the given finger width, checked on the pair's own shift."""
    text = run_deck(kit, trip_deck(kit, finger_um), ["trip.txt"])["trip.txt"]
    shifts = Shifts(finger_um, read_trips(text))
    if abs(shifts.sensitivity("pair") - 1) > PAIR_TOLERANCE:
        raise PairError(f"1 mV on the pair's own gate moved the trip point by {shifts.sensitivity('pair'):.4f} mV, "
                        f"so the trip point deck cannot be trusted")
    return shifts


# offset arithmetic

def latch_sigmas(shifts, coefficients):
    """Input-referred offset sigma of each latch pair in mV, from its sensitivity and A_VT."""
    terms = {}
    for role, pair in latch_devices().items():
        device = pair[0]
        coefficient = coefficients["n" if device.model == comparator.NFET else "p"]
        terms[role] = shifts[role] * coefficient / math.sqrt(device.area_um2)
    return terms


def predicted_offset(area_um2, a_vt_n, latch_mv):
    return Offset(a_vt_n / math.sqrt(area_um2), dict(latch_mv))


def pair_area(finger_um, l_um=comparator.PAIR_L_UM, fingers=comparator.PAIR_FINGERS):
    return finger_um * fingers * l_um


def grid_up(value_um, grid=GRID_UM):
    steps = math.ceil(value_um / grid - 1e-6)
    return round(steps * grid, 6)


def grid_down(value_um, grid=GRID_UM):
    steps = math.floor(value_um / grid + 1e-6)
    return round(steps * grid, 6)


def floor_finger(aim_mv, mean_mv, a_vt_n, latch_mv, l_um=comparator.PAIR_L_UM, fingers=comparator.PAIR_FINGERS,
                 grid=GRID_UM, finger_min=comparator.PAIR_FINGER_MIN_UM):
    """The narrowest finger on the grid at which the mean plus three sigma stays within the aim, or None
    where the latch alone passes the aim."""
    room = ((aim_mv - abs(mean_mv)) / SIGMAS) ** 2 - sum(term ** 2 for term in latch_mv.values())
    if aim_mv <= abs(mean_mv) or room <= 0:
        return None
    finger = max(finger_min, grid_up(a_vt_n ** 2 / room / (fingers * l_um), grid))

    # step past any rounding that leaves the grid finger just short of the aim
    while abs(mean_mv) + SIGMAS * predicted_offset(pair_area(finger, l_um, fingers), a_vt_n, latch_mv).sigma_mv > aim_mv:
        finger = round(finger + grid, 6)
    return finger


def aim_mv(budget_lsb, corner=OFFSET_CORNER):
    return AIM_SHARE * budget_lsb * lsb_mv(corner)


def margin_mv(shifts, aim, values):
    """The aim less the mean plus three sigma of a pair of the finger that the shifts were measured at."""
    latch = latch_sigmas({role: shifts.sensitivity(role) for role in LATCH_ROLES}, values)
    offset = predicted_offset(pair_area(shifts.finger_um), values["n"], latch)
    return aim - abs(shifts.systematic_mv) - SIGMAS * offset.sigma_mv


def search_floor(measure, aim, values, rounds=SIZING_ROUNDS, grid=GRID_UM):
    """The narrowest grid finger that meets the aim with the latch measured at that finger, the one a grid
    step narrower that misses it (None where the first guess meets), and every measurement. The first two
    are None where no pair up to 2^WIDENINGS times the first guess meets the aim."""
    measured = {}

    def shifts_at(finger):
        if finger not in measured:
            if len(measured) == rounds:
                raise PairError(f"the floor was not found within {rounds} trip point runs")
            measured[finger] = measure(finger)
        return measured[finger]

    def steps(finger):
        return round(finger / grid)

    # the pair alone at the aim misses it once the latch is added
    low = floor_finger(aim, 0.0, values["n"], {})
    if margin_mv(shifts_at(low), aim, values) >= 0:
        return shifts_at(low), None, measured

    # widen until a pair meets the aim, first to the floor that the narrow pair's latch gives
    high = floor_finger(aim, shifts_at(low).systematic_mv, values["n"], latch_terms(shifts_at(low), values))
    high = grid_up(2 * low, grid) if high is None else high
    for _ in range(WIDENINGS):
        if margin_mv(shifts_at(high), aim, values) >= 0:
            break
        low, high = high, grid_up(2 * high, grid)
    else:
        return None, None, measured

    # Interpolate the sensitivities between the bracket's ends for the next finger, and halve the bracket
    # instead when one end has moved twice running, because the floor can sit close to either end.
    moved = []
    while steps(high) - steps(low) > 1:
        if len(moved) >= 2 and moved[-1] == moved[-2]:
            candidate = round((steps(low) + steps(high)) // 2 * grid, 6)
        else:
            candidate = interpolated_floor(shifts_at(low), shifts_at(high), aim, values, grid)
            candidate = round(min(max(steps(candidate), steps(low) + 1), steps(high) - 1) * grid, 6)
        if margin_mv(shifts_at(candidate), aim, values) >= 0:
            high = candidate
            moved.append("high")
        else:
            low = candidate
            moved.append("low")
    return shifts_at(high), shifts_at(low), measured


def latch_terms(shifts, values):
    return latch_sigmas({role: shifts.sensitivity(role) for role in LATCH_ROLES}, values)


def interpolated_floor(narrow, wide, aim, values, grid=GRID_UM):
    """The narrowest grid finger between two measured ones that meets the aim with each sensitivity
    taken on the straight line between them."""
    first, last = round(narrow.finger_um / grid), round(wide.finger_um / grid)
    for step in range(first + 1, last):
        finger = step * grid
        share = (finger - narrow.finger_um) / (wide.finger_um - narrow.finger_um)
        sensitivities = {role: narrow.sensitivity(role) + share * (wide.sensitivity(role) - narrow.sensitivity(role))
                         for role in LATCH_ROLES}
        mean = narrow.systematic_mv + share * (wide.systematic_mv - narrow.systematic_mv)
        offset = predicted_offset(pair_area(finger), values["n"], latch_sigmas(sensitivities, values))
        if abs(mean) + SIGMAS * offset.sigma_mv <= aim:
            return round(finger, 6)
    return wide.finger_um


def opening_budget(cap_um2, mean_mv, a_vt_n, latch_mv, corner=OFFSET_CORNER, l_um=comparator.PAIR_L_UM,
                   fingers=comparator.PAIR_FINGERS, grid=GRID_UM):
    """The budget in LSB at which the floor reaches the widest grid finger within the cap."""
    finger = grid_down(cap_um2 / (fingers * l_um), grid)
    if finger < comparator.PAIR_FINGER_MIN_UM:
        return math.inf
    sigma = predicted_offset(pair_area(finger, l_um, fingers), a_vt_n, latch_mv).sigma_mv
    return (abs(mean_mv) + SIGMAS * sigma) / (AIM_SHARE * lsb_mv(corner))


def window_open(floor_um2, cap_um2):
    return floor_um2 <= cap_um2


# gate charge, the top plate and kickback

def off_line(voltages, charges):
    """Largest distance of the charge from its least-squares line, and the line's slope."""
    count = len(voltages)
    if count < 3 or count != len(charges):
        raise PairError(f"the gate charge has {count} points, too few to fit a line to")
    mean_v = sum(voltages) / count
    mean_q = sum(charges) / count
    spread = sum((v - mean_v) ** 2 for v in voltages)
    if spread <= 0:
        raise PairError("the gate charge was taken at a single gate voltage")
    slope = sum((v - mean_v) * (q - mean_q) for v, q in zip(voltages, charges)) / spread
    offset = mean_q - slope * mean_v
    return max(abs(q - offset - slope * v) for v, q in zip(voltages, charges)), slope


def corner_deck(kit, corner, side_um, fingers_um, finger_um):
    """At one corner: the MIM unit, the gate charge of reset pair devices over the input range, and the
    kickback of the sized comparator from INP at VDD/2 with INN half an LSB either side."""
    process, passives, temp, vdd = CORNERS[corner]
    lsb = vdd / 1024
    lines = [f"* sar_comparator gate charge, kickback and MIM unit at {corner}",
             corner_header(kit, process, passives, temp).rstrip(),
             comparator.subckt(comparator.devices(finger_um)).rstrip(),
             f"vdd vdd 0 {vdd}"]

    # reset pair devices, source and drain at VDD and body at VSS, each on its own slow gate ramp
    for index, finger in enumerate(fingers_um):
        lines += [f"vgate{index} gate{index} 0 pwl(0 0 {RAMP_NS:g}n {vdd})",
                  f"xg{index} vdd gate{index} vdd 0 sky130_fd_pr__{comparator.NFET} "
                  f"w={finger * comparator.PAIR_FINGERS:.6g} l={comparator.PAIR_L_UM:g} nf={comparator.PAIR_FINGERS}"]
    lines += [f"xunit top 0 sky130_fd_pr__cap_mim_m3_1 w={side_um:g} l={side_um:g}", "vtop top 0 dc 0 ac 1"]

    # comparators deciding each way
    lines += [f"vclk clk 0 pulse(0 {vdd} {CLOCK_RISE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
              f"{CLOCK_FALL_NS - CLOCK_RISE_NS - EDGE_NS:g}n {CYCLE_NS:g}n)"]
    for name, sign in (("high", -1), ("low", 1)):
        lines += [f"vinp_{name} inp_{name} 0 {vdd / 2:.6g}", f"vinn_{name} inn_{name} 0 {vdd / 2 + sign * lsb / 2:.9g}",
                  f"x{name} inp_{name} inn_{name} clk outp_{name} outn_{name} vdd 0 sar_comparator"]

    # The gate charge is the integral of the ramp's current, which holds the overlap charge that the
    # model's qg leaves out. The fixed step of linearize puts the samples on an even grid of the gate voltage.
    names = [f"q{index}" for index in range(len(fingers_um))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {RAMP_NS / RAMP_STEPS:.9g}n {RAMP_NS:g}n 0 {RAMP_STEP_NS:g}n",
              "let vgate = v(gate0)",
              *(f"let {name} = -integ(i(vgate{index}))" for index, name in enumerate(names)),
              "linearize vgate " + " ".join(names),
              "wrdata charge.txt vgate " + " ".join(names), "destroy all",
              "ac lin 1 1meg 1meg", "let i_unit = imag(i(vtop))", "wrdata unit.txt i_unit", "destroy all",
              f"tran 0.02n {CYCLE_NS:g}n"]
    for name in ("high", "low"):
        lines += [f"meas tran edge_{name} integ i(vinp_{name}) from={CLOCK_RISE_NS:g}n to={CLOCK_FALL_NS:g}n",
                  f"meas tran cycle_{name} integ i(vinp_{name}) from=0 to={CYCLE_NS:g}n",
                  f"meas tran outp_{name} find v(outp_{name}) at={DECIDED_NS:g}n",
                  f"meas tran outn_{name} find v(outn_{name}) at={DECIDED_NS:g}n"]
    figures = [f"{kind}_{name}" for name in ("high", "low") for kind in ("edge", "cycle", "outp", "outn")]
    lines += ["set run = $curplot", "setplot new", "let index = 0",
              *(f"let {figure} = {{$run}}.{figure}" for figure in figures),
              "wrdata kick.txt " + " ".join(figures), ".endc", ".end"]
    return "\n".join(lines) + "\n", names, figures


def ramp_table(text, names):
    """The gate voltage and each named charge of the linearized ramp."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 4:
        raise PairError(f"the gate charge ramp wrote {len(rows)} lines")
    header, body = rows[0], rows[1:]
    for name in ["vgate", *names]:
        if header.count(name) != 1:
            raise PairError(f"the gate charge ramp has no single column {name}")
    try:
        values = [[float(word) for word in row] for row in body]
    except ValueError:
        raise PairError("the gate charge ramp holds a value that is not a number") from None
    if any(len(row) != len(header) or not all(math.isfinite(value) for value in row) for row in values):
        raise PairError("the gate charge ramp has a short or unreadable row")
    return ([row[header.index("vgate")] for row in values],
            {name: [row[header.index(name)] for row in values] for name in names})


@dataclass(frozen=True)
class Corner:
    name: str
    unit_ff: float
    top_ff: float
    charge_lsb_fc: float
    off_line_fc: tuple
    mean_ff: tuple
    kickback_fc: dict


def measure_corner(kit, corner, bits, side_um, fingers_um, finger_um):
    deck, names, figures = corner_deck(kit, corner, side_um, fingers_um, finger_um)
    texts = run_deck(kit, deck, ["charge.txt", "unit.txt", "kick.txt"])
    unit = abs(table(texts["unit.txt"], ["i_unit"])["i_unit"]) / (2 * math.pi * MHZ) * 1e15
    if unit <= 0:
        raise PairError(f"the MIM unit at {corner} draws no current")
    top = 2 ** bits * unit + top_wiring_ff(bits)
    vdd = CORNERS[corner][3]

    voltages, charges = ramp_table(texts["charge.txt"], names)
    if abs(voltages[0]) > 1e-9 or abs(voltages[-1] - vdd) > 1e-6:
        raise PairError(f"the gate charge ramp at {corner} runs from {voltages[0]:g} to {voltages[-1]:g} V, "
                        f"not over 0 to {vdd:g} V")
    fits = [off_line(voltages, [value * 1e15 for value in charges[name]]) for name in names]

    kick = table(texts["kick.txt"], figures)
    for name, high in (("high", True), ("low", False)):
        if (kick[f"outp_{name}"] > kick[f"outn_{name}"]) != high:
            raise PairError(f"at {corner} the comparator with INN half an LSB {'below' if high else 'above'} INP "
                            f"did not decide {'OUTP' if high else 'OUTN'} high")

    # charge drawn from the INP source is the negative of its branch current
    kickback = {f"{kind}_{name}": -kick[f"{kind}_{name}"] * 1e15 for kind in ("edge", "cycle") for name in ("high", "low")}
    return Corner(corner, unit, top, top * vdd / 1024, tuple(fit[0] for fit in fits), tuple(fit[1] for fit in fits),
                  kickback)


def measure_corners(kit, bits, side_um, fingers_um, finger_um):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {corner: pool.submit(measure_corner, kit, corner, bits, side_um, fingers_um, finger_um)
                   for corner in CORNERS}
        return {corner: future.result() for corner, future in futures.items()}


def cap_area(corners, areas_um2):
    """The gate area whose charge off the line is the INL share at each corner, checked for proportion."""
    caps, proportions = {}, {}
    for name, corner in corners.items():
        per_area = [charge / area for charge, area in zip(corner.off_line_fc, areas_um2)]
        proportions[name] = per_area[1] / per_area[0]
        if abs(proportions[name] - 1) > PROPORTION_TOLERANCE:
            raise PairError(f"at {name} the charge off the line is {corner.off_line_fc[0]:.4g} fC at "
                            f"{areas_um2[0]:.4g} um2 and {corner.off_line_fc[1]:.4g} fC at {areas_um2[1]:.4g} um2, "
                            f"too far from proportion to the area to scale to the cap")

        # scale the larger charge per area of the two, so the cap holds over the span between them
        caps[name] = INL_SHARE_LSB * corner.charge_lsb_fc / max(per_area)
    return caps, proportions


# noise source

def noise_deck(kit, corner, finger_um):
    """The integration and .noise part of the noise bench, on the sized schematic at one corner."""
    text = NOISE_BENCH.read_text()
    if NOISE_END not in text:
        raise PairError(f"{NOISE_BENCH} has no line {NOISE_END!r} to end its integration part at")
    body = text.split("\n", 1)[1].split(NOISE_END)[0]
    process, passives, temp, vdd = CORNERS[corner]
    return "\n".join([f"* sar_comparator integration and input noise at {corner}",
                      corner_header(kit, process, passives, temp).rstrip(), f".param vdd = {vdd}",
                      comparator.subckt(comparator.devices(finger_um)).rstrip(), body.rstrip(),
                      'echo "done" >> noise.txt', ".endc", ".end"]) + "\n"


def measure_noise(kit, corner, finger_um):
    texts = run_deck(kit, noise_deck(kit, corner, finger_um), ["noise.txt"])
    where = f"the noise run at {corner}"
    try:
        rows = split_rows(texts["noise.txt"], where, "noise")
        return integration(rows, where, supply(rows, where), CORNERS[corner][2] + 273.15)
    except PostError as error:
        raise PairError(str(error)) from None


def measure_sources(kit, finger_um):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {corner: pool.submit(measure_noise, kit, corner, finger_um) for corner in CORNERS}
        return {corner: future.result() for corner, future in futures.items()}


def source_text(point):
    return f"trnoise({point.amplitude * 1e6:.4g}u {point.step * 1e12:.4g}p 0 0)"


# sizing

def size_pair(kit=DEFAULT_KIT, budget_lsb=BUDGET_LSB, cdac=CDAC_RECORD, fit_n=FIT_N, fit_p=FIT_P, a_vt_n=None,
              a_vt_p=None, arguments=(), show=None):
    """The input pair between its offset floor and its top-plate cap, as a record text and a report,
    or None for the record where the window is empty."""
    sections = []

    def tell(text):
        text = "\n" + text if sections else text
        sections.append(text)
        if show is not None:
            show(text)

    if not math.isfinite(budget_lsb) or budget_lsb <= 0:
        raise PairError(f"the offset budget must be a positive number of LSB, not {budget_lsb:g}")
    coefficients = {"n": read_coefficient(fit_n, comparator.NFET, a_vt_n, "--a-vt-n", kit),
                    "p": read_coefficient(fit_p, comparator.PFET, a_vt_p, "--a-vt-p", kit)}
    bits, side_um = read_cdac(cdac)
    aim = aim_mv(budget_lsb)
    values = {key: coefficient.mv_um for key, coefficient in coefficients.items()}
    tell(inputs_report(budget_lsb, aim, coefficients, cdac, bits, side_um))

    # search the floor with the latch measured at each finger tried
    chosen, narrower, measured = search_floor(lambda finger: measure_shifts(kit, finger), aim, values)
    guess = measured[min(measured)]
    tell(shifts_report(measured, aim, values))
    finger = None if chosen is None else chosen.finger_um
    if chosen is not None:
        latch = latch_terms(chosen, values)
        offset = predicted_offset(pair_area(finger), values["n"], latch)
        tell(offset_report(offset, chosen, narrower, aim, budget_lsb, values))

    # measure the top plate, the gate charge at the floor and at twice it, and the kickback
    sized = finger if finger is not None else max(measured)
    areas = [pair_area(sized), pair_area(2 * sized)]
    corners = measure_corners(kit, bits, side_um, [sized, 2 * sized], sized)
    caps, proportions = cap_area(corners, areas)
    worst = min(caps, key=caps.get)
    cap = caps[worst]
    tell(cap_report(corners, caps, proportions, areas, worst, bits))

    # read the budget that opens the window with the latch measured at the widest finger within the cap
    cap_finger = grid_down(cap / (comparator.PAIR_FINGERS * comparator.PAIR_L_UM))
    if cap_finger < comparator.PAIR_FINGER_MIN_UM:
        raise PairError(f"the top-plate cap of {cap:.3g} um2 (at {worst}) is under the least pair of "
                        f"{pair_area(comparator.PAIR_FINGER_MIN_UM):.3g} um2, so no offset budget opens the window")
    at_cap = measured[cap_finger] if cap_finger in measured else measure_shifts(kit, cap_finger)
    cap_latch = latch_terms(at_cap, values)
    opening = opening_budget(cap, at_cap.systematic_mv, values["n"], cap_latch)
    floor = None if finger is None else pair_area(finger)
    tell(charge_report(corners, pair_area(sized)))
    tell(window_report(floor, cap, worst, budget_lsb, opening, at_cap))
    if floor is None or not window_open(floor, cap):
        return None, "".join(sections), opening

    # size the noise source for transient benches
    sources = measure_sources(kit, finger)
    tell(noise_report(sources))

    given = " ".join(arguments)
    title = f"Generated by plumb size {given}".rstrip()
    tables = record_tables(kit, budget_lsb, bits, side_um, cdac, coefficients, corners, finger, floor, cap, worst,
                           caps, proportions, opening, at_cap, aim, offset, guess, chosen, narrower, len(measured))
    tables["noise"] = noise_table(sources)
    text = comparator.record_text(f"{title}; run it again rather than editing this file", tables,
                                  comparator.devices(finger))
    return text, "".join(sections), opening


def record_tables(kit, budget_lsb, bits, side_um, cdac, coefficients, corners, finger, floor, cap, worst, caps,
                  proportions, opening, at_cap, aim, offset, guess, chosen, narrower, runs):
    lsb = lsb_mv(OFFSET_CORNER)
    values = {key: coefficient.mv_um for key, coefficient in coefficients.items()}
    inputs = {"kit": kit, "models": "combined", "budget_lsb": budget_lsb, "sigmas": SIGMAS, "aim_share": AIM_SHARE,
              "cdac_record": str(cdac), "bits": bits, "unit_side_um": side_um, "corners": list(CORNERS),
              "passives": [CORNERS[name][1] for name in CORNERS], "temp_c": [CORNERS[name][2] for name in CORNERS],
              "vdd_v": [CORNERS[name][3] for name in CORNERS],
              "a_vt_n_mv_um": coefficients["n"].mv_um, "a_vt_n_source": coefficients["n"].source,
              "a_vt_p_mv_um": coefficients["p"].mv_um, "a_vt_p_source": coefficients["p"].source,
              "top_wiring_ff": top_wiring_ff(bits)}
    for name, corner in corners.items():
        inputs[f"unit_{name}_ff"] = corner.unit_ff
    for name, corner in corners.items():
        inputs[f"c_top_{name}_ff"] = corner.top_ff
    window = {"floor_um2": floor, "cap_um2": cap, "aim_lsb": AIM_SHARE * budget_lsb, "aim_mv": aim,
              "cap_corner": worst, **{f"cap_{name}_um2": value for name, value in caps.items()},
              "opening_budget_lsb": opening, "opening_finger_um": at_cap.finger_um,
              **{f"opening_s_{role}": at_cap.sensitivity(role) for role in LATCH_ROLES}}
    sigma = offset.sigma_mv
    offset_table = {"corner": OFFSET_CORNER, "lsb_mv": lsb, "systematic_mv": chosen.systematic_mv,
                    "sigma_mv": sigma, "sigma_lsb": sigma / lsb,
                    "mean_plus_3sigma_lsb": (abs(chosen.systematic_mv) + SIGMAS * sigma) / lsb,
                    "pair_mv": offset.pair_mv, **{f"{role}_mv": offset.latch_mv[role] for role in LATCH_ROLES},
                    **{f"s_{role}": chosen.sensitivity(role) for role in LATCH_ROLES},
                    "s_pair": chosen.sensitivity("pair"), "trip_runs": runs,
                    "guess_finger_um": guess.finger_um,
                    **{f"guess_s_{role}": guess.sensitivity(role) for role in LATCH_ROLES}}
    if narrower is not None:
        offset_table["narrower_finger_um"] = narrower.finger_um
        offset_table["narrower_mean_plus_3sigma_lsb"] = (aim - margin_mv(narrower, aim, values)) / lsb
    charge = {"area_um2": floor}
    kickback = {"decisions": "INP at VDD/2, INN half an LSB below and above it; the larger charge of the two"}
    for name, corner in corners.items():
        charge[f"{name}_off_line_fc"] = corner.off_line_fc[0]
        charge[f"{name}_off_line_lsb"] = corner.off_line_fc[0] / corner.charge_lsb_fc
        charge[f"{name}_mean_ff"] = corner.mean_ff[0]
        charge[f"{name}_lsb_fc"] = corner.charge_lsb_fc
        charge[f"{name}_proportion"] = proportions[name]
        for kind in ("edge", "cycle"):
            value = larger(corner.kickback_fc[f"{kind}_high"], corner.kickback_fc[f"{kind}_low"])
            kickback[f"{name}_{kind}_fc"] = value
            kickback[f"{name}_{kind}_lsb"] = value / corner.charge_lsb_fc
    return {"inputs": inputs,
            "pair": {"finger_um": finger, "l_um": comparator.PAIR_L_UM, "fingers": comparator.PAIR_FINGERS,
                     "w_um": finger * comparator.PAIR_FINGERS, "area_um2": floor},
            "window": window, "offset": offset_table, "gate_charge": charge, "kickback": kickback}


def larger(first, second):
    return first if abs(first) >= abs(second) else second


# reports

def inputs_report(budget_lsb, aim, coefficients, cdac, bits, side_um):
    process, passives, temp, vdd = CORNERS[OFFSET_CORNER]
    return "\n".join([
        f"Comparator input pair, offset budget {budget_lsb:g} LSB at {SIGMAS:g} sigma",
        f"  offset corner           {process}, passives {passives}, {temp} C, {vdd} V (LSB {lsb_mv(OFFSET_CORNER):.4f} mV)",
        f"  aim                     {aim:.4f} mV, {AIM_SHARE:g} of the budget, mean plus {SIGMAS:g} sigma",
        *(f"  {'A_VT ' + model:23s} {coefficients[key].mv_um:.4f} mV.um ({coefficients[key].source})"
          for key, model in (("n", comparator.NFET), ("p", comparator.PFET))),
        f"  CDAC                    {cdac}: {bits} bits, unit side {side_um:g} um",
    ]) + "\n"


def shifts_report(measured, aim, values):
    lsb = lsb_mv(OFFSET_CORNER)
    lines = [f"Trip points at {OFFSET_CORNER}, 1 mV in series with one gate of each pair, by pair finger "
             f"(aim {aim / lsb:.2f} LSB)",
             "  finger um   area um2   unshifted mV   s pair   s latch_n   s latch_p   mean + 3 sigma LSB"]
    for finger in sorted(measured):
        shifts = measured[finger]
        total = aim - margin_mv(shifts, aim, values)
        lines.append(f"  {finger:9.3f} {pair_area(finger):10.2f} {shifts.systematic_mv:+14.5f} "
                     f"{shifts.sensitivity('pair'):8.4f} {shifts.sensitivity('latch_n'):11.4f} "
                     f"{shifts.sensitivity('latch_p'):11.4f} {total / lsb:20.4f}")
    lines.append(f"  first guess {min(measured):g} um, the pair alone at the aim; {len(measured)} runs")
    return "\n".join(lines) + "\n"


def offset_report(offset, chosen, narrower, aim, budget_lsb, values):
    lsb = lsb_mv(OFFSET_CORNER)
    finger = chosen.finger_um
    sigma = offset.sigma_mv
    total = abs(chosen.systematic_mv) + SIGMAS * sigma
    lines = [f"Offset floor at {OFFSET_CORNER}: {comparator.PAIR_FINGERS} fingers of {finger:g} um, "
             f"L {comparator.PAIR_L_UM:g} um, {pair_area(finger):.2f} um2 a device",
             f"  pair                    {offset.pair_mv:.4f} mV"]
    lines += [f"  {role:23s} {offset.latch_mv[role]:.4f} mV (s = {chosen.sensitivity(role):.4f})"
              for role in LATCH_ROLES]
    lines += [f"  sigma                   {sigma:.4f} mV, {sigma / lsb:.4f} LSB",
              f"  mean plus {SIGMAS:g} sigma      {total:.4f} mV, {total / lsb:.4f} LSB "
              f"(aim {aim / lsb:.2f} LSB of the {budget_lsb:g} LSB budget)"]
    if narrower is not None:
        missed = aim - margin_mv(narrower, aim, values)
        lines.append(f"  one grid step narrower  {missed / lsb:.4f} LSB at {narrower.finger_um:g} um")
    return "\n".join(lines) + "\n"


def cap_report(corners, caps, proportions, areas, worst, bits):
    lines = [f"Top-plate cap: reset gate charge off its line within {INL_SHARE_LSB:g} LSB of charge over 0 to VREF",
             f"  {2 ** bits} MIM units and {top_wiring_ff(bits):.1f} fF of TOP wiring",
             "  corner          unit fF   C_top fF   LSB fC   off-line fC/um2   proportion   cap um2"]
    for name, corner in corners.items():
        process, passives, temp, vdd = CORNERS[name]
        per_area = corner.off_line_fc[0] / areas[0]
        lines.append(f"  {name} {temp:>4d} C {vdd:4.2f} V {corner.unit_ff:8.4f} {corner.top_ff:10.1f} "
                     f"{corner.charge_lsb_fc:8.4f} {per_area:17.6f} {proportions[name]:12.4f} {caps[name]:9.2f}")
    lines.append(f"  cap                     {caps[worst]:.2f} um2, set at {worst}")
    return "\n".join(lines) + "\n"


def window_report(floor, cap, worst, budget_lsb, opening, at_cap):
    opening_text = f"{math.ceil(opening * 100) / 100:.2f} LSB"
    latch = ", ".join(f"s {role} {at_cap.sensitivity(role):.4f}" for role in LATCH_ROLES)
    lines = [f"Window of the pair's gate area at {budget_lsb:g} LSB"]
    if floor is None:
        lines.append(f"  empty: the latch alone passes the aim, under the top-plate cap of {cap:.2f} um2 (set at {worst})")
    elif window_open(floor, cap):
        lines.append(f"  floor {floor:.2f} um2 to cap {cap:.2f} um2 (cap set at {worst}), sized at the floor")
    else:
        lines.append(f"  empty: the offset floor of {floor:.2f} um2 passes the top-plate cap of {cap:.2f} um2 "
                     f"(set at {worst})")
    lines.append(f"  the floor reaches the cap at a budget of {opening_text} "
                 f"(fingers of {at_cap.finger_um:g} um, {latch})")
    if floor is None or not window_open(floor, cap):
        lines.append(f"  a budget of {opening_text} or more opens the window (--offset-budget)")
    return "\n".join(lines) + "\n"


def noise_table(sources):
    table_ = {"measured_on": "the schematic, at the integration point of the noise bench",
              "placed": "in series with INP; the latch's noise during regeneration is left out"}
    for name, point in sources.items():
        lsb = CORNERS[name][3] / 1024
        table_[f"{name}_t_int_ns"] = round(point.t_int * 1e9, 4)
        table_[f"{name}_density_nv"] = round(point.density * 1e9, 4)
        table_[f"{name}_gm_ms"] = round(point.gm * 1e3, 4)
        table_[f"{name}_sigma_lsb"] = round(point.sigma / lsb, 4)
        table_[f"{name}_hand_ratio"] = round(point.hand_ratio, 3)
        table_[f"{name}_source"] = source_text(point)
    return table_


def noise_report(sources):
    lines = ["Input noise at the integration point of the schematic, and its source for transient benches",
             "  corner   t_int ns   S_in nV/rtHz   gm mS   sigma LSB   against hand   source at INP"]
    for name, point in sources.items():
        lsb = CORNERS[name][3] / 1024
        lines.append(f"  {name:6s} {point.t_int * 1e9:10.3f} {point.density * 1e9:14.3f} {point.gm * 1e3:7.3f} "
                     f"{point.sigma / lsb:11.4f} {point.hand_ratio:14.3f}   {source_text(point)}")
    return "\n".join(lines) + "\n"


def charge_report(corners, floor):
    lines = [f"Gate charge and kickback of the pair at {floor:.2f} um2 a device",
             "  corner   gate mean fF   off-line fC   off-line LSB   kickback edge fC (LSB) high / low"
             "       whole cycle fC high / low"]
    for name, corner in corners.items():
        kick = corner.kickback_fc
        lines.append(f"  {name:6s} {corner.mean_ff[0]:14.3f} {corner.off_line_fc[0]:13.4f} "
                     f"{corner.off_line_fc[0] / corner.charge_lsb_fc:14.4f}   "
                     f"{kick['edge_high']:8.3f} ({kick['edge_high'] / corner.charge_lsb_fc:+.3f}) / "
                     f"{kick['edge_low']:8.3f} ({kick['edge_low'] / corner.charge_lsb_fc:+.3f})   "
                     f"{kick['cycle_high']:+.4f} / {kick['cycle_low']:+.4f}")
    return "\n".join(lines) + "\n"
