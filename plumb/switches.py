# Driver and sampler budgets at their judged corners

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from .kit import KitError, corner_header, run_ngspice
from .layout.driver import FINGER_LIMIT_UM, NFET_L_NM, PFET_L_MIN_NM, W_MIN_NM, driver_devices, drawable_width

VDS = 0.05
MHZ = 1e6

# finger widths of the first R.W table, and the margin above its highest R.W
ANCHORS_UM = [0.42, 0.5, 0.6, 0.84, 1.0, 1.5, 2.0, 3.0, 4.0]
RW_SPREAD = 1.1

# timing of one 1 MS/s conversion
BIT_NS = 20.0
SETTLE_SHARE = 0.5
CONVERSION_NS = 800.0
SAMPLE_NS = 200.0

# the bootstrapped gate takes this long to rise, so the sampling phase tracks for the rest
GATE_RISE_NS = 40.0

# error shares in LSB
SETTLE_LSB = 0.5
DROOP_LSB = 0.25
TRACK_LSB = 0.25
TURN_OFF_LSB = 0.25

# Bottom-plate wiring of each unit to VSS and to the other bottom plates. The extracted cdac10
# puts 0.67 pF on the 512 units of D9, most of it from the met2 shield bands over the tracks.
WIRING_FF = 1.3

# widening rounds of a driver that settles late in its own transient
SETTLE_ROUNDS = 6
SETTLE_MARGIN = 1.03
WINDOW_NS = 100.0

# The extracted block settled 1.4 ns later than this transient in the run that added it (11.15 ns
# against 9.72 ns for D9), from the layout of the driver's front end and the wiring on TOP, so the
# transient aims that much earlier.
LAYOUT_NS = 1.5

# TOP trails the ramping gate by about a threshold, so half of full scale is left after the ramp
TRACK_STEP_LSB = 512

# corners of the budgets: process, passives, temperature, VDD and VREF
CORNERS = {
    "tt": ("tt", "typical", 27, 1.2),
    "settle": ("ss", "high", 85, 1.08),
    "droop": ("ff", "low", 85, 1.32),
    "turn_off": ("ff", "low", 85, 1.08),
}


class SizeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Driver:
    bit: int
    load_pf: float
    time_constants: float
    r_limit_ohm: float
    r_target_ohm: float
    wn_asked_um: float
    wn_um: float
    wn_fingers: int
    rw_n_ohm_um: float
    wp_asked_um: float
    wp_um: float
    wp_fingers: int
    rw_p_ohm_um: float
    settle_ns: float
    gate_ns: float

    @property
    def r_down_ohm(self):
        return self.rw_n_ohm_um / self.wn_um

    @property
    def r_up_ohm(self):
        return self.rw_p_ohm_um / self.wp_um


def table(text, names):
    """Columns of a one-row wrdata table."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise SizeError(f"ngspice wrote {len(lines)} lines where a header and one row were expected")
    header, row = lines
    values = {}
    for name in names:
        if header.count(name) != 1:
            raise SizeError(f"ngspice output has no single column {name}")
        try:
            values[name] = float(row[header.index(name)])
        except ValueError:
            raise SizeError(f"ngspice output {name} = {row[header.index(name)]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise SizeError(f"ngspice output {name} is {values[name]}")
    return values


def unit_cap_deck(kit, corner, side_um):
    process, passives, temp, _ = CORNERS[corner]
    return (f"* unit capacitor at the {corner} budget corner\n"
            + corner_header(kit, process, passives, temp)
            + f"xunit top 0 sky130_fd_pr__cap_mim_m3_1 w={side_um:g} l={side_um:g}\n"
            "vtop top 0 dc 0 ac 1\n"
            ".control\nac lin 1 1meg 1meg\nlet i_unit = imag(i(vtop))\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata unit.txt i_unit\n.endc\n.end\n")


def measure_unit(kit, corner, side_um):
    """Capacitance of one drawn unit in the kit's MIM model at a budget corner, fF."""
    text = run_ngspice(unit_cap_deck(kit, corner, side_um), ["unit.txt"])["unit.txt"]
    current = abs(table(text, ["i_unit"])["i_unit"])
    if current <= 0:
        raise SizeError(f"the unit at {corner} draws no current")
    return current / (2 * math.pi * MHZ) * 1e15


def rw_deck(kit, widths_n, widths_p):
    process, passives, temp, vref = CORNERS["settle"]
    lines = [f"* R.W of the output devices at ss, {vref} V and {temp} C, gates at VREF",
             corner_header(kit, process, passives, temp).rstrip(),
             f"vref vref 0 {vref}"]
    names = []
    for index, width in enumerate(widths_n):
        lines.append(f"vn{index} n{index} 0 {VDS}")
        lines.append(f"xn{index} n{index} vref 0 0 sky130_fd_pr__nfet_01v8_lvt w={width:g} l={NFET_L_NM / 1000:g}")
        names.append(f"i(vn{index})")
    for index, width in enumerate(widths_p):
        lines.append(f"vp{index} p{index} 0 {vref - VDS:.4f}")
        lines.append(f"xp{index} p{index} 0 vref vref sky130_fd_pr__pfet_01v8_lvt w={width:g} "
                     f"l={PFET_L_MIN_NM / 1000:g}")
        names.append(f"i(vp{index})")
    lines += [".control", "op", "set wr_singlescale", "set wr_vecnames",
              "wrdata rw.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def measure_rw(kit, widths_n, widths_p):
    """R times W in ohm um of one finger of each width, 50 mV from its rail."""
    widths_n, widths_p = sorted(set(widths_n)), sorted(set(widths_p))
    deck, names = rw_deck(kit, widths_n, widths_p)
    values = table(run_ngspice(deck, ["rw.txt"])["rw.txt"], names)
    rw_n, rw_p = {}, {}
    for index, width in enumerate(widths_n):
        # the nfet pulls its node down, so its source current is negative
        current = -values[f"i(vn{index})"]
        if current <= 0:
            raise SizeError(f"a {width} um nfet carries {current:g} A at {VDS} V")
        rw_n[width] = VDS / current * width
    for index, width in enumerate(widths_p):
        current = values[f"i(vp{index})"]
        if current <= 0:
            raise SizeError(f"a {width} um pfet carries {current:g} A at {VDS} V")
        rw_p[width] = VDS / current * width
    return rw_n, rw_p


def settle_load(bits, bit, cu_ff):
    """The bit's plates in series with the rest of the array, and its wiring, pF."""
    total = 2 ** bits * cu_ff
    plates = 2 ** bit * cu_ff
    return (plates * (total - plates) / total + 2 ** bit * WIRING_FF) / 1000


def driver_netlist(wn_um, wp_um):
    """The driver's devices as drawn, as a subcircuit for the sizer's own runs."""
    lines = [".subckt driver D BOT VDD VREF VSS"]
    for pair in driver_devices(f"{wn_um:.3f}", f"{wp_um:.3f}"):
        for mos in pair:
            model = "nfet_01v8_lvt" if mos.kind == "n" else "pfet_01v8_lvt"
            body = "VSS" if mos.kind == "n" else mos.source
            lines.append(f"x{mos.name.lower()} {mos.drain} {mos.gate} {mos.source} {body} sky130_fd_pr__{model} "
                         f"w={mos.w / 1000:g} l={mos.l / 1000:g} m={mos.nf}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def settle_deck(kit, bits, bit, side_um, wn_um, wp_um):
    """The driver of one bit switching its plates up and down at the settling corner."""
    process, passives, temp, vref = CORNERS["settle"]
    plates = 2 ** bit
    band = SETTLE_LSB / plates
    return "\n".join([
        f"* D{bit} driver into its plates at ss, {vref} V and {temp} C",
        corner_header(kit, process, passives, temp).rstrip(),
        driver_netlist(wn_um, wp_um).rstrip(),
        f"vdd vdd 0 {vref}", f"vref vref 0 {vref}",
        f"vd d 0 pulse(0 {vref} 10n 0.1n 0.1n 100n 1)",
        "xdriver d bot vdd vref 0 driver",
        f"xbit top bot sky130_fd_pr__cap_mim_m3_1 w={side_um:g} l={side_um:g} m={plates}",
        f"xrest top 0 sky130_fd_pr__cap_mim_m3_1 w={side_um:g} l={side_um:g} m={2 ** bits - plates}",
        f"cwiring bot 0 {plates * WIRING_FF:g}f",
        "rtop top 0 1e12",
        ".control", "tran 0.01n 210n 0 0.05n",
        f"meas tran in_up when v(d) = {vref / 2} rise = 1",
        f"meas tran in_down when v(d) = {vref / 2} fall = 1",
        f"meas tran gate_low when v(xdriver.g) = {vref / 2} fall = 1",
        f"meas tran plate_up when v(bot) = {vref * (1 - band):.6f} rise = 1 td = 10n",
        f"meas tran plate_down when v(bot) = {vref * band:.6f} fall = 1 td = 110n",
        "set run = $curplot", "setplot new", "let index = 0",
        "let up_ns = ({$run}.plate_up - {$run}.in_up) * 1e9",
        "let down_ns = ({$run}.plate_down - {$run}.in_down) * 1e9",
        "let gate_ns = ({$run}.gate_low - {$run}.in_up) * 1e9",
        "set wr_singlescale", "set wr_vecnames", "wrdata settle.txt up_ns down_ns gate_ns",
        ".endc", ".end"]) + "\n"


def measure_settle(kit, bits, bit, side_um, wn_um, wp_um):
    """Settling time of the slower edge and the delay to the output gate, ns.

    A driver that does not settle within its 100 ns window gets the window for both.
    """
    try:
        text = run_ngspice(settle_deck(kit, bits, bit, side_um, wn_um, wp_um), ["settle.txt"])["settle.txt"]
    except KitError as error:
        if "out of interval" not in str(error):
            raise
        return WINDOW_NS, WINDOW_NS
    values = table(text, ["up_ns", "down_ns", "gate_ns"])
    if min(values.values()) <= 0:
        raise SizeError(f"the D{bit} driver settles before its input edge: {values}")
    return max(values["up_ns"], values["down_ns"]), values["gate_ns"]


def driver_limits(bits, bit, cu_ff):
    load = settle_load(bits, bit, cu_ff)
    steps = math.log(2 ** bit / SETTLE_LSB)
    limit = BIT_NS * 1e-9 / (steps * load * 1e-12)
    return load, steps, limit, limit * SETTLE_SHARE


def candidates(low_um, high_um):
    """Every drawable width from the one that holds low_um up to the one that holds high_um."""
    shape = drawable_width(low_um)
    last = drawable_width(high_um)
    shapes = [shape]
    while shape.width_um < last.width_um:
        shape = drawable_width(shape.width_um + 0.001)
        shapes.append(shape)
    return shapes


def narrowest(shapes, resistivity, target, what):
    for shape in shapes:
        if resistivity[shape.finger_um] / shape.width_um <= target:
            return shape
    raise SizeError(f"no {what} up to {shapes[-1].width_um} um reaches {target:.0f} ohm")


def size_drivers(kit, bits, cu_settle_ff, side_um):
    """Output devices of every bit that meet half its settling limit, in resistance and in a transient."""
    limits = {bit: driver_limits(bits, bit, cu_settle_ff) for bit in range(bits)}

    # bound R.W over the finger widths from a coarse table
    rw_n, rw_p = measure_rw(kit, ANCHORS_UM, ANCHORS_UM)
    spans = {"n": (min(rw_n.values()), max(rw_n.values()) * RW_SPREAD),
             "p": (min(rw_p.values()), max(rw_p.values()) * RW_SPREAD)}

    # measure every drawable width between the bounds, finger by finger
    shapes = {(bit, kind): candidates(low / limits[bit][3], high / limits[bit][3])
              for bit in limits for kind, (low, high) in spans.items()}
    fingers_n = [shape.finger_um for (bit, kind), found in shapes.items() if kind == "n" for shape in found]
    fingers_p = [shape.finger_um for (bit, kind), found in shapes.items() if kind == "p" for shape in found]
    rw_n, rw_p = measure_rw(kit, fingers_n, fingers_p)

    asked = {}
    for bit in range(bits):
        target = limits[bit][3]
        shape_n = narrowest(shapes[bit, "n"], rw_n, target, f"D{bit} nfet")
        shape_p = narrowest(shapes[bit, "p"], rw_p, target, f"D{bit} pfet")
        asked[bit] = (max(rw_n[shape_n.finger_um] / target, W_MIN_NM / 1000),
                      max(rw_p[shape_p.finger_um] / target, W_MIN_NM / 1000))

    # The output stage spends its first nanoseconds in saturation, slower than its resistance says,
    # so widen every driver that misses half the limit in its own transient, in proportion to its lateness.
    # Keep each bit's fastest round, so that a driver that cannot meet the aim is still recorded
    # with its time and the settling rows judge it.
    scale = {bit: 1.0 for bit in range(bits)}
    aim = BIT_NS * SETTLE_SHARE - LAYOUT_NS
    best = {}
    for _ in range(SETTLE_ROUNDS):
        drawn = {bit: (drawable_width(asked[bit][0] * scale[bit]), drawable_width(asked[bit][1] * scale[bit]))
                 for bit in range(bits) if bit not in best or best[bit][0] > aim}
        with ThreadPoolExecutor(max_workers=bits) as pool:
            futures = {bit: pool.submit(measure_settle, kit, bits, bit, side_um, n.width_um, p.width_um)
                       for bit, (n, p) in drawn.items()}
            for bit, future in futures.items():
                time, gate = future.result()
                if bit not in best or time < best[bit][0]:
                    best[bit] = (time, gate, drawn[bit], scale[bit])
                scale[bit] *= max(1.0, min(time, WINDOW_NS) / aim * SETTLE_MARGIN)
        if all(time <= aim for time, _, _, _ in best.values()):
            break
    drawn = {bit: shapes for bit, (_, _, shapes, _) in best.items()}

    # measure R.W of the fingers as drawn
    rw_n, rw_p = measure_rw(kit, [n.finger_um for n, _ in drawn.values()], [p.finger_um for _, p in drawn.values()])
    drivers = []
    for bit in range(bits - 1, -1, -1):
        load, steps, limit, target = limits[bit]
        shape_n, shape_p = drawn[bit]
        drivers.append(Driver(bit=bit, load_pf=load, time_constants=steps, r_limit_ohm=limit,
                              r_target_ohm=target,
                              wn_asked_um=asked[bit][0] * best[bit][3], wn_um=shape_n.width_um,
                              wn_fingers=shape_n.count, rw_n_ohm_um=rw_n[shape_n.finger_um],
                              wp_asked_um=asked[bit][1] * best[bit][3], wp_um=shape_p.width_um,
                              wp_fingers=shape_p.count, rw_p_ohm_um=rw_p[shape_p.finger_um],
                              settle_ns=best[bit][0], gate_ns=best[bit][1]))
    return drivers


def tracking_time(sample_ns):
    """Time left to track in a sampling phase once the gate has risen, ns."""
    try:
        sample_ns = float(sample_ns)
    except (TypeError, ValueError):
        raise SizeError(f"the sampling phase must be a number of ns, not {sample_ns!r}") from None
    if not math.isfinite(sample_ns) or sample_ns <= GATE_RISE_NS:
        raise SizeError(f"the sampling phase must be longer than the {GATE_RISE_NS:g} ns gate rise, "
                        f"not {sample_ns:g} ns")
    return sample_ns - GATE_RISE_NS


def sample_rate_ksps(sample_ns):
    """Conversions per ms with the given sampling phase and the fixed conversion."""
    return 1e6 / (sample_ns + CONVERSION_NS)


def sampler_budgets(bits, cu, sample_ns=SAMPLE_NS):
    """Budgets of the sampler, each at its own corner, for a sampling phase in ns."""
    track_ns = tracking_time(sample_ns)
    units = 2 ** bits
    settle_total = units * cu["settle"] * 1e-15
    droop_total = units * cu["droop"] * 1e-15
    turn_off_total = units * cu["turn_off"] * 1e-15
    droop_lsb = CORNERS["droop"][3] / units
    turn_off_lsb = CORNERS["turn_off"][3] / units
    steps = math.log(TRACK_STEP_LSB / TRACK_LSB)
    return {
        "sample_ns": float(sample_ns),
        "switch_ohm": track_ns * 1e-9 / (steps * settle_total),
        "track_time_constants": steps,
        "leak_na": DROOP_LSB * droop_lsb * droop_total / (CONVERSION_NS * 1e-9) * 1e9,
        "turn_off_fc": TURN_OFF_LSB * turn_off_lsb * turn_off_total * 1e15,
        "total_settle_pf": settle_total * 1e12,
        "total_droop_pf": droop_total * 1e12,
        "total_turn_off_pf": turn_off_total * 1e12,
    }


def measure_units(kit, side_um):
    """The drawn unit at every budget corner, run side by side."""
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        futures = {corner: pool.submit(measure_unit, kit, corner, side_um) for corner in CORNERS}
        return {corner: future.result() for corner, future in futures.items()}


# Sampling switch, nfet_01v8_lvt of L 0.15 um in fingers of 0.75 um: the model leaks more per um
# in a wider finger (0.19 nA/um at 1 um, 0.89 nA/um at 2.5 um, ff and 85 C).
SWITCH_FINGER_UM = 0.75
SWITCH_L_UM = 0.15
SWITCH_MARGIN = 1.15

# The bootstrap leaves the gate at VIN plus this share of VREF. The track bench measures it on the
# extracted block (track.boost_share), and the own rows boost_share and boost_share_cold hold it at
# ss, where R.W is measured. The cell before layout reached 0.985, and the drawn plates' parasitics
# and the gates on the node bring it to 0.917 at ss and -40 C.
BOOST_SHARE = 0.915

# The turn-off charge is read on a fixed load, large beside the fingers and small enough to resolve.
# Two fingers give the dummy a drawable width of half the switch.
CHARGE_LOAD_PF = 5.0
CHARGE_FINGERS = 2

TRACK_CORNERS = {"track_hot": ("ss", "high", 85, 1.08), "track_cold": ("ss", "high", -40, 1.08)}
INPUT_STEPS = 11


def switch_rw_deck(kit, corner):
    process, passives, temp, vref = TRACK_CORNERS[corner]
    lines = [f"* sampling switch 50 mV across it at {corner}", corner_header(kit, process, passives, temp).rstrip()]
    names = []
    for index in range(INPUT_STEPS):
        vin = vref * index / (INPUT_STEPS - 1)
        lines += [f"vs{index} s{index} 0 {vin:.4f}", f"vd{index} d{index} 0 {vin + VDS:.4f}",
                  f"vg{index} g{index} 0 {vin + BOOST_SHARE * vref:.4f}",
                  f"x{index} d{index} g{index} s{index} 0 sky130_fd_pr__nfet_01v8_lvt w={SWITCH_FINGER_UM} "
                  f"l={SWITCH_L_UM}"]
        names.append(f"i(vd{index})")
    lines += [".control", "op", "set wr_singlescale", "set wr_vecnames", "wrdata rw.txt " + " ".join(names),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def switch_leak_deck(kit):
    process, passives, temp, vref = CORNERS["droop"]
    return "\n".join([
        "* off sampling switch at the droop corner, TOP at each end of the range with VIN at the other",
        corner_header(kit, process, passives, temp).rstrip(),
        "vlow low 0 0", f"vhigh high 0 {vref}",
        f"vt1 t1 0 {vref}", f"x1 t1 0 low 0 sky130_fd_pr__nfet_01v8_lvt w={SWITCH_FINGER_UM} l={SWITCH_L_UM}",
        "vt2 t2 0 0", f"x2 t2 0 high 0 sky130_fd_pr__nfet_01v8_lvt w={SWITCH_FINGER_UM} l={SWITCH_L_UM}",
        ".control", "op", "set wr_singlescale", "set wr_vecnames", "wrdata leak.txt i(vt1) i(vt2)", ".endc", ".end",
    ]) + "\n"


def switch_charge_deck(kit, total_pf):
    """Two fingers turning off at VIN = VREF, with the cell's dummy of half their width turning on after."""
    process, passives, temp, vref = CORNERS["turn_off"]
    high = vref + BOOST_SHARE * vref
    return "\n".join([
        "* turn-off charge of two fingers and their dummy into the top plate at VIN = VREF",
        corner_header(kit, process, passives, temp).rstrip(),
        f"vin vin 0 {vref}",
        f"vg g 0 pwl(0 {high:.4f} 10n {high:.4f} 11n 0)",
        f"vd d 0 pwl(0 0 12n 0 13n {vref})",
        *(f"x{index} vin g top 0 sky130_fd_pr__nfet_01v8_lvt w={SWITCH_FINGER_UM} l={SWITCH_L_UM}"
          for index in range(CHARGE_FINGERS)),
        f"xdummy top d top 0 sky130_fd_pr__nfet_01v8_lvt w={SWITCH_FINGER_UM * CHARGE_FINGERS / 2:g} l={SWITCH_L_UM}",
        f"ctop top 0 {total_pf}p",
        ".control", "tran 0.01n 40n",
        "meas tran before find v(top) at = 9n", "meas tran after find v(top) at = 40n",
        "set run = $curplot", "setplot new", "let index = 0",
        f"let charge_fc = ({{$run}}.before - {{$run}}.after) * {total_pf} * 1e3",
        "set wr_singlescale", "set wr_vecnames", "wrdata charge.txt charge_fc", ".endc", ".end",
    ]) + "\n"


def size_switch(kit, sampler):
    """The sampling switch in whole fingers, or marked unsized where its three budgets leave no width."""
    worst_rw = 0.0
    for corner in TRACK_CORNERS:
        deck, names = switch_rw_deck(kit, corner)
        values = table(run_ngspice(deck, ["rw.txt"])["rw.txt"], names)
        for name in names:
            current = -values[name]
            if current <= 0:
                raise SizeError(f"the switch carries {current:g} A at {corner}")
            worst_rw = max(worst_rw, VDS / current * SWITCH_FINGER_UM)
    leak = table(run_ngspice(switch_leak_deck(kit), ["leak.txt"])["leak.txt"], ["i(vt1)", "i(vt2)"])
    leak_na_um = max(abs(value) for value in leak.values()) * 1e9 / SWITCH_FINGER_UM
    charge = table(run_ngspice(switch_charge_deck(kit, CHARGE_LOAD_PF), ["charge.txt"])["charge.txt"], ["charge_fc"])
    charge_fc_um = charge["charge_fc"] / (CHARGE_FINGERS * SWITCH_FINGER_UM)
    return switch_window(sampler, worst_rw, leak_na_um, charge_fc_um)


def switch_window(sampler, rw_ohm_um, leak_na_um, charge_fc_um):
    """Fingers of the switch in the width window between its resistance and its two charge budgets."""
    if rw_ohm_um <= 0 or leak_na_um <= 0 or charge_fc_um <= 0:
        raise SizeError(f"the switch finger has {rw_ohm_um:g} ohm um, leaks {leak_na_um:g} nA/um and injects "
                        f"{charge_fc_um:g} fC/um, where all three must be above zero")
    low = rw_ohm_um / sampler["switch_ohm"]
    high_leak = sampler["leak_na"] / leak_na_um
    high_charge = sampler["turn_off_fc"] / charge_fc_um
    high = min(high_leak, high_charge)
    measured = {"rw_ohm_um": rw_ohm_um, "leak_na_per_um": leak_na_um, "charge_fc_per_um": charge_fc_um,
                "window_low_um": low, "window_high_leak_um": high_leak, "window_high_charge_um": high_charge}

    # The least width falls as the tracking time grows and the most width does not depend on it,
    # so the phase that just opens the window scales the tracking time by their ratio.
    if low > high:
        opening_ns = GATE_RISE_NS + tracking_time(sampler["sample_ns"]) * low / high
        return {"sized": False, "finger_um": SWITCH_FINGER_UM, "l_um": SWITCH_L_UM, "boost_share": BOOST_SHARE,
                **measured, "opening_sample_ns": opening_ns, "opening_rate_ksps": sample_rate_ksps(opening_ns)}

    fingers = max(1, math.ceil(low * SWITCH_MARGIN / SWITCH_FINGER_UM))
    if fingers * SWITCH_FINGER_UM > high:
        fingers = math.ceil(low / SWITCH_FINGER_UM)
    width = fingers * SWITCH_FINGER_UM
    return {"sized": True, "finger_um": SWITCH_FINGER_UM, "fingers": fingers, "width_um": width,
            "l_um": SWITCH_L_UM, "boost_share": BOOST_SHARE, "rw_ohm_um": rw_ohm_um, "r_ohm": rw_ohm_um / width,
            "leak_na_per_um": leak_na_um, "charge_fc_per_um": charge_fc_um, "window_low_um": low,
            "window_high_leak_um": high_leak, "window_high_charge_um": high_charge}
