# MSB settling by hand

import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .kit import corner_header, run_ngspice
from .layout.driver import NFET_L_NM, PFET_L_MIN_NM
from .posts import PostError, crossing, read_table
from .switches import CORNERS, SizeError, table

MIM = "sky130_fd_pr__cap_mim_m3_1"


class SettleError(RuntimeError):
    pass


def saturation_deck(kit, driver):
    """The output devices of one driver as drawn, each at the start of the edge that it drives."""
    process, passives, temp, vref = CORNERS["settle"]
    finger_n = round(driver["wn_um"] / driver["wn_fingers"], 4)
    finger_p = round(driver["wp_um"] / driver["wp_fingers"], 4)
    lines = [f"* D{driver['bit']} output devices at the start of each edge, ss, {vref} V and {temp} C",
             corner_header(kit, process, passives, temp).rstrip(),
             f"vref vref 0 {vref}"]

    # hold the pull-down nfet's gate and drain at VREF
    lines.append(f"vdown down 0 {vref}")
    lines += [f"xn{index} down vref 0 0 sky130_fd_pr__nfet_01v8_lvt w={finger_n:g} l={NFET_L_NM / 1000:g}"
              for index in range(driver["wn_fingers"])]

    # hold the pull-up pfet's gate and drain at 0
    lines.append("vup up 0 0")
    lines += [f"xp{index} up 0 vref vref sky130_fd_pr__pfet_01v8_lvt w={finger_p:g} l={PFET_L_MIN_NM / 1000:g}"
              for index in range(driver["wp_fingers"])]

    lines += [".control", "op", "set wr_singlescale", "set wr_vecnames", "wrdata sat.txt i(vdown) i(vup)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_saturation(text):
    """Current of each output stage from the operating point, A, in the sense that moves the plate."""
    try:
        values = table(text, ["i(vdown)", "i(vup)"])
    except SizeError as error:
        raise SettleError(str(error)) from None

    # take the nfet's current out of the plate and the pfet's into it
    currents = {"down": -values["i(vdown)"], "up": values["i(vup)"]}
    for edge, current in currents.items():
        if current <= 0:
            raise SettleError(f"the pull-{edge} device carries {current:g} A into its plate, the wrong sense")
    return currents


def saturation_currents(kit, driver):
    """Saturation current of the driver's nfet and pfet at the settling corner, A."""
    return read_saturation(run_ngspice(saturation_deck(kit, driver), ["sat.txt"])["sat.txt"])


@dataclass(frozen=True)
class Load:
    couple_ff: float
    rest_ff: float
    wiring_ff: float

    @property
    def share(self):
        """Part of a bottom-plate step that reaches TOP."""
        return self.couple_ff / (self.couple_ff + self.rest_ff)

    @property
    def load_pf(self):
        series = self.couple_ff * self.rest_ff / (self.couple_ff + self.rest_ff)
        return (series + self.wiring_ff) / 1000


def bottom_plate_load(netlist, subckt, plate, top, unit_ff, side_um):
    """Capacitance on one bottom plate of an extracted array: its plates and wiring to TOP in series
    with everything else on TOP, and its wiring to every other net.

    Plates count at the recorded unit, so every MIM of the block must be drawn at the unit's side.
    """
    plate, top = plate.lower(), top.lower()
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(subckt)}\s", line)]
    if len(starts) != 1:
        raise SettleError(f"the netlist holds {len(starts)} subcircuits {subckt}, one expected")
    couple = rest = wiring = 0.0
    plates = 0
    # sort every capacitor by the nets that it joins
    for number, line in enumerate(lines[starts[0] + 1:], start=starts[0] + 2):
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".ends":
            break
        if fields[0].startswith("c"):
            if len(fields) < 4:
                raise SettleError(f"line {number} is not a capacitor: {line.strip()!r}")
            try:
                value = float(fields[3]) * 1e15
            except ValueError:
                raise SettleError(f"line {number}: {fields[3]!r} is not a capacitance") from None
        elif fields[0].startswith("x") and MIM in fields:
            if not {plate, top} & set(fields[1:3]):
                continue
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            try:
                drawn = (float(sizes["w"]), float(sizes["l"]))
            except (KeyError, ValueError):
                raise SettleError(f"line {number} gives no side of its MIM: {line.strip()!r}") from None
            if any(abs(side - side_um) > 1e-6 for side in drawn):
                raise SettleError(f"line {number} draws a {drawn[0]:g} x {drawn[1]:g} um MIM, "
                                  f"not the {side_um:g} um unit")
            value = unit_ff
        else:
            continue
        nets = set(fields[1:3])
        if nets == {plate, top}:
            couple += value
            plates += fields[0].startswith("x")
        elif top in nets and plate not in nets:
            rest += value
        elif plate in nets and top not in nets:
            wiring += value
    else:
        raise SettleError(f"subcircuit {subckt} has no .ends")
    if plates == 0 or rest <= 0:
        raise SettleError(f"{subckt} holds {plates} plates between {plate} and {top} "
                          f"and {rest:g} fF on {top} besides them")
    return Load(couple, rest, wiring)


@dataclass(frozen=True)
class Edge:
    gate_ns: float
    knee_v: float
    slew_ns: float
    tail_ns: float

    @property
    def total_ns(self):
        return self.gate_ns + self.slew_ns + self.tail_ns


def edge_ns(gate_ns, current_a, resistance_ohm, load_pf, step_v, band_v):
    """Settling of one edge: the delay to the output gate, slewing at the saturation current,
    then the triode resistance on the load down to the band.

    The output stage hands over from slewing to its tail where its saturation current meets its
    triode line, at a drain voltage of current times resistance. The current stays continuous there,
    and any other handover gives a shorter figure. Vgs - Vt of the long-channel law lies well above
    this knee for the velocity-saturated 0.15 um nfet.
    """
    for name, value in (("gate delay", gate_ns), ("current", current_a), ("resistance", resistance_ohm),
                        ("load", load_pf), ("step", step_v), ("band", band_v)):
        if not value > 0 or not math.isfinite(value):
            raise SettleError(f"the {name} is {value:g}, where a figure above zero is needed")
    if band_v >= step_v:
        raise SettleError(f"the band of {band_v:g} V holds the whole {step_v:g} V step")

    # start the tail on the whole step when the stage never saturates
    knee = min(current_a * resistance_ohm, step_v)
    slew = load_pf * 1e-12 * (step_v - knee) / current_a * 1e9
    tail = resistance_ohm * load_pf * 1e-3 * math.log(knee / band_v) if knee > band_v else 0.0
    return Edge(gate_ns, knee, slew, tail)


def gate_deck(bench, cells, input_net, gate_net):
    """A bench deck that writes its input and the driver's output gate instead of its own outputs."""
    lines = bench.splitlines()
    writes = [index for index, line in enumerate(lines) if line.split()[:1] == ["wrdata"]]
    includes = [index for index, line in enumerate(lines) if line.split() == [".include", "cells.spice"]]
    if len(writes) != 1 or len(includes) != 1:
        raise SettleError(f"the bench deck has {len(writes)} wrdata and {len(includes)} cells.spice lines, "
                          "one of each expected")
    lines[writes[0]] = f"wrdata gate.txt v({input_net}) v({gate_net}) v(vref)"
    lines[includes[0]] = f".include {Path(cells).resolve()}"
    return "\n".join(lines) + "\n"


def read_gate_delays(path, input_net, gate_net):
    """Delay from the input's 50% point to the output gate's, ns, for the plate's up and down edges."""
    columns = ["time", f"v({input_net})", f"v({gate_net})", "v(vref)"]
    try:
        values = read_table(path, columns)
    except PostError as error:
        raise SettleError(str(error)) from None
    times = values["time"]

    def cross(net, level, rising, after):
        try:
            return crossing(times, values[f"v({net})"], level, rising, after)
        except PostError:
            raise SettleError(f"{path}: {net} never {'rises' if rising else 'falls'} through {level:g} V "
                              f"after {after * 1e9:g} ns") from None

    # time the gate's fall for the up edge and its rise for the down edge
    half_in, half_gate = max(values[f"v({input_net})"]) / 2, values["v(vref)"][0] / 2
    in_up = cross(input_net, half_in, True, times[0])
    in_down = cross(input_net, half_in, False, in_up)
    gate_up = cross(gate_net, half_gate, False, in_up)
    gate_down = cross(gate_net, half_gate, True, in_down)
    if gate_up > in_down:
        raise SettleError(f"{path}: the gate falls only after the input has fallen again")
    return {"up": (gate_up - in_up) * 1e9, "down": (gate_down - in_down) * 1e9}


def gate_delays(folder, input_net, gate_net):
    """The settle bench's own run, again, timing the driver's output gate on each edge."""
    folder = Path(folder)
    try:
        bench = (folder / "run.sp").read_text()
    except OSError as error:
        raise SettleError(f"cannot read the bench deck of {folder}: {error.strerror}") from None
    text = run_ngspice(gate_deck(bench, folder / "cells.spice", input_net, gate_net), ["gate.txt"])["gate.txt"]
    with tempfile.TemporaryDirectory(prefix="plumb-gate-") as scratch:
        path = Path(scratch) / "gate.txt"
        path.write_text(text)
        return read_gate_delays(path, input_net, gate_net)
