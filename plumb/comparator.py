# StrongARM comparator devices and record

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .records import RecordError, need, read_generated

CELL = "sar_comparator"
PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"]

# input pair, per device: two rows of three units, each unit two fingers around its own drain
PAIR_FINGERS = 12
PAIR_L_UM = 0.35
PAIR_FINGER_MIN_UM = 0.42
PAIR_L_MIN_UM = 0.15
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    finger_um: float
    l_um: float
    fingers: int
    drain: str
    gate: str
    source: str
    body: str
    role: str

    @property
    def w_um(self):
        return self.finger_um * self.fingers

    @property
    def area_um2(self):
        return self.w_um * self.l_um


def fixed_devices():
    """Every device but the input pair, at the sizes that the cell always draws."""
    rows = [
        # clocked tail, at 0.18 um because the ff models refuse 2 um fingers of 0.15 um (a negative pclm)
        ("MTAIL", NFET, 4.0, 0.18, 2, "TAIL", "CLK", "VSS", "VSS", "tail"),

        # Cross-coupled latch, wide enough that its mismatch leaves the pair under the top-plate cap.
        # Both halves regenerate in weak inversion at ss, -40 C and 1.08 V, where the time constant
        # goes with L and not with W, so L is kept short.
        ("MLNP", NFET, 4.0, 0.25, 4, "LATP", "LATN", "DP", "VSS", "latch_n"),
        ("MLNN", NFET, 4.0, 0.25, 4, "LATN", "LATP", "DN", "VSS", "latch_n"),
        ("MLPP", PFET, 4.0, 0.35, 4, "LATP", "LATN", "VDD", "VDD", "latch_p"),
        ("MLPN", PFET, 4.0, 0.35, 4, "LATN", "LATP", "VDD", "VDD", "latch_p"),

        # reset to VDD of the outputs, the pair's drains and its common source
        ("MRLP", PFET, 1.0, 0.35, 1, "LATP", "CLK", "VDD", "VDD", "reset"),
        ("MRLN", PFET, 1.0, 0.35, 1, "LATN", "CLK", "VDD", "VDD", "reset"),
        ("MRDP", PFET, 1.0, 0.35, 1, "DP", "CLK", "VDD", "VDD", "reset"),
        ("MRDN", PFET, 1.0, 0.35, 1, "DN", "CLK", "VDD", "VDD", "reset"),
        ("MRT", PFET, 1.0, 0.35, 1, "TAIL", "CLK", "VDD", "VDD", "reset"),

        # SR latch of NAND gates, OUTP set by LATP falling. LATP and LATN drive the nfets at VSS,
        # whose channels are there in every state, because a latch node on the upper nfet sees a
        # channel only when its output is low, which gave about 0.9 LSB of hysteresis at tt.
        ("MSPA", PFET, 1.0, 0.35, 1, "OUTP", "LATP", "VDD", "VDD", "nand"),
        ("MSPB", PFET, 1.0, 0.35, 1, "OUTP", "OUTN", "VDD", "VDD", "nand"),
        ("MSNA", NFET, 1.0, 0.15, 1, "SP", "LATP", "VSS", "VSS", "nand"),
        ("MSNB", NFET, 1.0, 0.15, 1, "OUTP", "OUTN", "SP", "VSS", "nand"),
        ("MRPA", PFET, 1.0, 0.35, 1, "OUTN", "LATN", "VDD", "VDD", "nand"),
        ("MRPB", PFET, 1.0, 0.35, 1, "OUTN", "OUTP", "VDD", "VDD", "nand"),
        ("MRNA", NFET, 1.0, 0.15, 1, "SN", "LATN", "VSS", "VSS", "nand"),
        ("MRNB", NFET, 1.0, 0.15, 1, "OUTN", "OUTP", "SN", "VSS", "nand"),
    ]
    return [Device(*row) for row in rows]


def pair_devices(finger_um, l_um=PAIR_L_UM, fingers=PAIR_FINGERS):
    return [Device("MINP", NFET, finger_um, l_um, fingers, "DP", "INP", "TAIL", "VSS", "pair"),
            Device("MINN", NFET, finger_um, l_um, fingers, "DN", "INN", "TAIL", "VSS", "pair")]


def devices(finger_um, l_um=PAIR_L_UM, fingers=PAIR_FINGERS):
    return pair_devices(finger_um, l_um, fingers) + fixed_devices()


def kit_name(model):
    return f"sky130_fd_pr__{model}"


def subckt(devices_, cell=CELL):
    """The comparator as a SPICE subcircuit, one kit device for each finger group as drawn."""
    lines = [f".subckt {cell} {' '.join(PORTS)}"]
    for device in devices_:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"{kit_name(device.model)} w={device.w_um:.6g} l={device.l_um:.6g} nf={device.fingers}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def device_rows(devices_):
    return [{"name": device.name, "model": device.model, "finger_um": device.finger_um, "l_um": device.l_um,
             "fingers": device.fingers, "w_um": device.w_um, "drain": device.drain, "gate": device.gate,
             "source": device.source, "body": device.body, "role": device.role}
            for device in devices_]


def read_comparator(path):
    """A comparator record, checked for what the generators and benches take from it."""
    path = Path(path)
    record = read_generated(path, "size --comparator", "comparator")
    rows = record.get("device")
    if not isinstance(rows, list) or not rows:
        raise RecordError(f"{path} has no [[device]] entries")
    found = []
    for number, row in enumerate(rows, start=1):
        where = f"{path} device {number}"
        values = {}
        for key in ("name", "model", "drain", "gate", "source", "body", "role"):
            values[key] = need(row, key, str, where)
        for key in ("finger_um", "l_um"):
            values[key] = need(row, key, float, where)
            if values[key] <= 0:
                raise RecordError(f"{where}: {key} must be above zero")
        values["fingers"] = need(row, "fingers", int, where)
        if values["fingers"] < 1:
            raise RecordError(f"{where}: a device needs at least one finger")
        if values["model"] not in (NFET, PFET):
            raise RecordError(f"{where}: {values['model']} is not a device of the comparator")
        found.append(Device(**values))
    names = [device.name for device in found]
    if len(set(names)) != len(names):
        raise RecordError(f"{path} names a device twice")
    pair = [device for device in found if device.role == "pair"]
    if sorted(device.name for device in pair) != ["MINN", "MINP"]:
        raise RecordError(f"{path} does not hold the input pair MINP and MINN")
    if pair[0].area_um2 != pair[1].area_um2 or pair[0].fingers != pair[1].fingers:
        raise RecordError(f"{path} sizes the two halves of the input pair differently")
    if pair[0].fingers % 4:
        raise RecordError(f"{path}: the pair's {pair[0].fingers} fingers cannot be drawn in units of four")
    record["devices"] = found
    return record


def record_text(title, tables, devices_):
    from .records import toml_text
    return toml_text(title, tables, {"device": device_rows(devices_)})
