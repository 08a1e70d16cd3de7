# Bench post scripts

import math
import os
import sys

from .records import RecordError, read_sizing

VDS = 0.05

# codes of the sizing record's [[carry]] table
CARRY_CODES = range(64, 1024, 64)


class PostError(RuntimeError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise PostError(f"{path} has no data row")
    header, rows = lines[0], lines[1:]
    columns = {}
    for name in names:
        if header.count(name) != 1:
            raise PostError(f"{path} has no single column {name}")
        columns[name] = header.index(name)
    values = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise PostError(f"{path} line {number} has {len(row)} fields, the header {len(header)}")
        for name, column in columns.items():
            try:
                value = float(row[column])
            except ValueError:
                raise PostError(f"{path} line {number}: {row[column]!r} is not a number") from None
            if not math.isfinite(value):
                raise PostError(f"{path} line {number}: {name} is {row[column]}")
            values[name].append(value)
    return values


def read_values(path, names):
    """Scalars that ngspice printed as 'name = value' lines."""
    text = read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2:
            raise PostError(f"{path} line {number} is not 'name = value': {line.strip()!r}")
        name, raw = parts[0].strip(), parts[1].strip()
        try:
            value = float(raw)
        except ValueError:
            raise PostError(f"{path} line {number}: {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise PostError(f"{path} line {number}: {name} is {raw}")
        if name in values:
            raise PostError(f"{path} gives {name} twice")
        values[name] = [value]
    for name in names:
        if name not in values:
            raise PostError(f"{path} has no value {name}")
    return values


def single(values, name):
    if len(values[name]) != 1:
        raise PostError(f"{name} has {len(values[name])} values where one was expected")
    return values[name][0]


def unitcap(folder):
    values = read_table(os.path.join(folder, "unitcap.txt"), ["i_bot_imag"])
    current = single(values, "i_bot_imag")
    if current <= 0:
        raise PostError(f"the plate current {current:g} A is not capacitive")
    return {"c_ff": current / (2 * math.pi * 1e6) * 1e15}


def arraycap(folder):
    nets = [f"b{bit}" for bit in range(9, -1, -1)] + ["vss", "unit"]
    values = read_table(os.path.join(folder, "arraycap.txt"), [f"i_{net}" for net in nets])
    figures = {}
    for net in nets:
        capacitance = single(values, f"i_{net}") / (2 * math.pi * 1e6) * 1e15
        if capacitance <= 0:
            where = "the lone unit" if net == "unit" else f"{net.upper()} to TOP"
            raise PostError(f"{where} is {capacitance:g} fF, not above zero")
        figures[f"c_{net}_ff"] = capacitance

    # compare each major-carry step with the endpoint LSB
    weights = [figures[f"c_b{bit}_ff"] for bit in range(10)]
    lsb = sum(weights) / 1023

    def level(code):
        return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)

    dnl = {code: (level(code) - level(code - 1)) / lsb - 1 for code in CARRY_CODES}
    figures["dnl_min"] = min(dnl.values())
    figures["dnl_max"] = max(dnl.values())
    figures["dnl_worst_code"] = max(dnl, key=lambda code: abs(dnl[code]))
    figures["mid_step"] = dnl[512]
    figures["c_total_ff"] = sum(figures[f"c_{net}_ff"] for net in nets[:-1])
    figures["d9_unit_ratio"] = figures["c_b9_ff"] / (512 * figures["c_unit_ff"])
    return figures


def drive(folder, record_path):
    """Each driver's resistance against the sizer's R.W over the record's width and its settling limit."""
    try:
        drivers = read_sizing(record_path)["drivers"]
    except RecordError as error:
        raise PostError(str(error)) from None
    columns = [f"i(v{way}{bit})" for bit in sorted(drivers, reverse=True) for way in ("dn", "up")]
    values = read_table(os.path.join(folder, "drive.txt"), columns)
    figures, sizer, budget = {}, {}, {}
    for bit in sorted(drivers, reverse=True):
        driver = drivers[bit]
        # pull-down sinks current from its source, pull-up feeds current into its source
        for sense, way, sign, predicted in (("down", "dn", -1, driver["rw_n_ohm_um"] / driver["wn_um"]),
                                            ("up", "up", 1, driver["rw_p_ohm_um"] / driver["wp_um"])):
            current = sign * single(values, f"i(v{way}{bit})")
            if current <= 0:
                raise PostError(f"D{bit} pull-{sense} current {current:g} A has the wrong sense")
            resistance = VDS / current
            figures[f"r_{sense}_d{bit}_ohm"] = resistance
            sizer[f"D{bit} pull-{sense}"] = resistance / predicted
            budget[f"D{bit} pull-{sense}"] = resistance / driver["r_limit_ohm"]
    figures["sizer_ratio_min"] = min(sizer.values())
    figures["sizer_ratio_max"] = max(sizer.values())
    figures["budget_ratio_max"] = max(budget.values())
    return figures


def split(folder):
    values = read_table(os.path.join(folder, "split.txt"),
                        ["v(bs9)", "v(bs0)", "v(be9)", "v(be0)", "v(vref)", "i(vref)"])
    lsb = single(values, "v(vref)") / 1024
    if lsb <= 0:
        raise PostError(f"VREF of {lsb * 1024:g} V gives no LSB")
    shifts = [abs(single(values, f"v(bs{bit})") - single(values, f"v(be{bit})")) / lsb for bit in "90"]
    # VREF feeds two D9 and D0 pairs, all with the code low
    pair_ua = -single(values, "i(vref)") / 2 * 1e6
    if pair_ua < 0:
        raise PostError(f"VREF takes {-pair_ua:g} uA back, so the supplies are crossed")
    return {"shift_lsb": max(shifts), "low_lsb_d9": single(values, "v(bs9)") / lsb, "vref_pair_ua": pair_ua}


# step numbers of the weights bench: each bit up and back down alone, D9 first, then codes c - 1 and c
BITS = 10
BIT_UP = {bit: 2 * (BITS - 1 - bit) + 1 for bit in range(BITS)}
CARRY_FIRST = 2 * BITS + 1
READS = CARRY_FIRST + 2 * len(CARRY_CODES)
WEIGHTS_FOLDER = "build/weights"

# cases of the track bench: the input and the end of the range sampled before it
TRACK_NAMES = ("zero_after_vref", "vref_after_zero", "half_after_vref", "half_after_zero")

# cases of the droop bench: the sampled input
DROOP_NAMES = ("zero", "half", "vref")
ENERGY_CASES = 3


def weights_path(corner, seed):
    return os.path.join(WEIGHTS_FOLDER, f"{corner}-seed{seed}.csv")


def weights(folder):
    """Bit weights and major-carry steps from the top-plate reads, and their DNL and INL."""
    from .sar import SarError, sar_linearity

    values = read_table(os.path.join(folder, "weights.txt"), ["step", "top_v", "vref_v"])
    steps, reads = values["step"], values["top_v"]
    if len(reads) != READS or steps != [float(index) for index in range(READS)]:
        raise PostError(f"weights.txt holds {len(reads)} reads, {READS} numbered 0 to {READS - 1} expected")
    vref = values["vref_v"][0]
    if vref <= 0:
        raise PostError(f"VREF of {vref:g} V gives no LSB")

    # average each bit's step up and back down, so that a slow drift cancels
    bit_v = []
    for bit in range(BITS):
        up = BIT_UP[bit]
        bit_v.append((2 * reads[up] - reads[up - 1] - reads[up + 1]) / 2)
    if min(bit_v) <= 0:
        low = min(range(BITS), key=lambda bit: bit_v[bit])
        raise PostError(f"D{low} moves the top plate by {bit_v[low] * 1e3:.4g} mV, not up")
    carry_v = {code: reads[CARRY_FIRST + 2 * index + 1] - reads[CARRY_FIRST + 2 * index]
               for index, code in enumerate(CARRY_CODES)}

    # judge the carries against the endpoint LSB of the weights
    lsb = sum(bit_v) / (2 ** BITS - 1)
    steps_lsb = {code: step / lsb for code, step in carry_v.items()}
    try:
        result = sar_linearity(bit_v)
    except SarError as error:
        raise PostError(str(error)) from None
    figures = {"dnl_min": result.dnl_min, "dnl_max": result.dnl_max,
               "inl_min": result.inl_min, "inl_max": result.inl_max,
               "mid_step": steps_lsb[2 ** (BITS - 1)] - 1,
               "carry_wrong": sum(1 for step in steps_lsb.values() if step <= 0),
               "carry_min": min(steps_lsb.values()),
               "span_lsb": sum(bit_v) / (vref / 2 ** BITS)}
    for code, step in steps_lsb.items():
        figures[f"step_{code}"] = step - 1

    # keep the sample's weights for plumb sar and plumb agree
    # a run without mismatch has no seed and is filed as nominal
    corner, seed = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED") or "nominal"
    if not corner:
        raise PostError("SIGNOFF_CORNER must be set to file the weights")
    rows = [("vref", vref)] + [(f"d{bit}", bit_v[bit]) for bit in range(BITS)]
    rows += [(f"carry_{code}", step) for code, step in carry_v.items()]
    path = weights_path(corner, seed)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"# cdac10 weights at corner {corner}, seed {seed}, written by python3 -m plumb.posts weights\n")
        handle.write("name,volts\n")
        handle.writelines(f"{name},{value:.10e}\n" for name, value in rows)
    return figures


def settling(times, values, start, end, band):
    """Time after start at which the values enter band of their value at end and stay."""
    final = None
    last_out = None
    for index, time in enumerate(times):
        if time > end:
            break
        final = values[index]
    if final is None or times[0] > start:
        raise PostError(f"the waveform does not cover {start * 1e9:g} to {end * 1e9:g} ns")
    for index, time in enumerate(times):
        if time < start:
            continue
        if time > end:
            break
        if abs(values[index] - final) > band:
            last_out = index
    if last_out is None:
        return 0.0

    # The final value is the last sample, which is always within its own band, so an edge still
    # moving in the last tenth of its window has not settled.
    if times[last_out] > end - (end - start) / 10:
        raise PostError(f"the top plate has not settled by {end * 1e9:g} ns")

    # interpolate where the waveform crosses into the band
    t0, t1 = times[last_out], times[last_out + 1]
    v0, v1 = values[last_out] - final, values[last_out + 1] - final
    edge = band if v0 > 0 else -band
    return t0 + (t1 - t0) * (v0 - edge) / (v0 - v1) - start


def crossing(times, values, level, rising, after):
    """First time after a given time at which the values cross a level in one sense."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        v0, v1 = values[index - 1], values[index]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return times[index - 1] + (times[index] - times[index - 1]) * (level - v0) / (v1 - v0)
    raise PostError(f"the D9 input never {'rises' if rising else 'falls'} through {level:g} V")


def settle(folder):
    values = read_table(os.path.join(folder, "settle.txt"), ["time", "v(top)", "v(d9)", "v(vref)"])
    times, top, d9 = values["time"], values["v(top)"], values["v(d9)"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PostError("settle.txt has times that do not rise")
    lsb = values["v(vref)"][0] / 1024
    if lsb <= 0:
        raise PostError(f"VREF of {lsb * 1024:g} V gives no LSB")

    # time each edge from the 50% point of the input to the last exit from 0.5 LSB of the final value
    half = max(d9) / 2
    up = crossing(times, d9, half, True, times[0])
    down = crossing(times, d9, half, False, up)
    up_ns = settling(times, top, up, down, lsb / 2) * 1e9
    down_ns = settling(times, top, down, times[-1], lsb / 2) * 1e9
    before = top[times.index(max(time for time in times if time <= up))]
    after = top[times.index(max(time for time in times if time <= down))]
    return {"msb_ns": max(up_ns, down_ns), "up_ns": up_ns, "down_ns": down_ns, "step_lsb": (after - before) / lsb}


def case_differences(folder, file, reference, read, names):
    """Difference of read from reference in each named case, in LSB of the corner's VREF."""
    values = read_table(os.path.join(folder, file), [reference, read, "vref_v"])
    lsb = values["vref_v"][0] / 1024
    if lsb <= 0:
        raise PostError(f"VREF of {lsb * 1024:g} V gives no LSB")
    if len(values[read]) != len(names):
        raise PostError(f"{file} holds {len(values[read])} cases, {len(names)} expected")
    return [(after - before) / lsb for before, after in zip(values[reference], values[read])]


def track(folder):
    """Largest magnitude of the sampled error over the cases, and its two parts, in LSB of the corner's VREF.

    The part left as SAMPLE falls is the tracking error, and the rest, up to the read once the gate
    is low, is the turn-off step.
    """
    errors = case_differences(folder, "track.txt", "vin_edge", "top_read", TRACK_NAMES)
    settled = case_differences(folder, "track.txt", "vin_edge", "top_before", TRACK_NAMES)
    steps = [error - left for error, left in zip(errors, settled)]
    figures = {"error_lsb": max(abs(error) for error in errors),
               "tracking_lsb": max(abs(left) for left in settled),
               "turn_off_lsb": max(abs(step) for step in steps),
               "boost_share": min(boost_shares(folder))}
    figures.update((f"error_{name}", error) for name, error in zip(TRACK_NAMES, errors))
    figures.update((f"tracking_{name}", left) for name, left in zip(TRACK_NAMES, settled))
    figures.update((f"turn_off_{name}", step) for name, step in zip(TRACK_NAMES, steps))
    return figures


def boost_shares(folder):
    """Switch gate above VIN as SAMPLE falls, over VREF, in each case of the track bench."""
    values = read_table(os.path.join(folder, "track.txt"), ["gate_edge", "vin_edge", "vref_v"])
    if len(values["gate_edge"]) != len(TRACK_NAMES):
        raise PostError(f"track.txt holds {len(values['gate_edge'])} cases, {len(TRACK_NAMES)} expected")
    vref = values["vref_v"][0]
    if vref <= 0:
        raise PostError(f"VREF of {vref:g} V gives no boost share")
    return [(gate - vin) / vref for gate, vin in zip(values["gate_edge"], values["vin_edge"])]


def droop(folder):
    """Largest magnitude of the top-plate change over the conversion, in LSB of the corner's VREF."""
    changes = case_differences(folder, "droop.txt", "top_settled", "top_ended", DROOP_NAMES)
    figures = {"droop_lsb": max(abs(change) for change in changes)}
    figures.update((f"change_{name}", change) for name, change in zip(DROOP_NAMES, changes))
    return figures


def energy(folder):
    """Mean energy drawn from VREF over the cases of one conversion and the return to mid-scale, pJ."""
    values = read_table(os.path.join(folder, "energy.txt"), ["charge", "vref_v"])
    if len(values["charge"]) != ENERGY_CASES:
        raise PostError(f"energy.txt holds {len(values['charge'])} cases, {ENERGY_CASES} expected")
    vref = values["vref_v"][0]
    if vref <= 0:
        raise PostError(f"VREF of {vref:g} V draws no energy")

    # the source's current is negative while it delivers charge
    drawn = [-charge * vref * 1e12 for charge in values["charge"]]
    if min(drawn) <= 0:
        raise PostError(f"a case takes {min(drawn):g} pJ from VREF, so the supply is crossed")
    figures = {"conversion_pj": sum(drawn) / len(drawn)}
    for name, value in zip(("quarter", "half", "three_quarters"), drawn):
        figures[f"energy_{name}_pj"] = value
    return figures


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None


def drvsettle(folder):
    values = read_values(os.path.join(folder, "drvsettle.txt"), ["up_ns", "down_ns"])
    times = [single(values, "up_ns"), single(values, "down_ns")]
    if min(times) <= 0:
        raise PostError(f"a settling time of {min(times):g} ns comes before its edge")
    return {"settle_ns": max(times)}


# columns of the sampler's ports in the block bench, where VSS is ground
SAMPLER_PORTS = {"VIN": "v(vin)", "TOP": "v(top)", "SAMPLE": "v(sample)", "SAMPLE_B": "v(sample_b)",
                 "VREF": "v(vref)", "VDD": "v(vdd)", "VSS": None}

# figure that each device voltage feeds
STRESS_FIGURES = {"|Vgs|": "worst_gs", "|Vgd|": "worst_gd", "|Vds|": "worst_ds",
                  "|Vdb|": "worst_junction", "|Vsb|": "worst_junction",
                  "Vgb in accumulation": "worst_gb_accumulation"}


def read_devices(path):
    """Name of a flat subcircuit and its MOS devices as (name, kind, drain, gate, source, body)."""
    lines = []
    for line in read_text(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subcircuit, inside, devices = None, False, []
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise PostError(f"{path} has a .subckt line without a name")
            if subcircuit is not None:
                raise PostError(f"{path} holds {subcircuit} and {tokens[1]}, and only a flat sampler can be judged")
            subcircuit, inside = tokens[1], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            # the model is the last word before the first parameter
            first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
            if first < 2:
                continue
            model = tokens[first - 1].lower()
            kind = "nfet" if "nfet" in model else "pfet" if "pfet" in model else None
            if kind is None:
                continue
            nets = tokens[1:first - 1]
            if len(nets) != 4:
                raise PostError(f"{path}: {tokens[0]} has {len(nets)} nets where drain, gate, source and body "
                                "were expected")
            devices.append((tokens[0], kind, *nets))

    if subcircuit is None:
        raise PostError(f"{path} has no .subckt line")
    if not devices:
        raise PostError(f"{subcircuit} in {path} has no MOS device")
    return subcircuit, devices


def read_header(path):
    try:
        with open(path) as handle:
            for line in handle:
                if line.strip():
                    return line.split()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    raise PostError(f"{path} is empty")


def device_stress(kind, drain, gate, source, body):
    """Judged voltages of one device at every sample."""
    # Count Vgb only in accumulation, because in depletion and inversion the oxide
    # carries much less than Vgb.
    sense = 1 if kind == "nfet" else -1
    return {"|Vgs|": [abs(g - s) for g, s in zip(gate, source)],
            "|Vgd|": [abs(g - d) for g, d in zip(gate, drain)],
            "|Vds|": [abs(d - s) for d, s in zip(drain, source)],
            "|Vdb|": [abs(d - b) for d, b in zip(drain, body)],
            "|Vsb|": [abs(s - b) for s, b in zip(source, body)],
            "Vgb in accumulation": [max(0.0, sense * (b - g)) for g, b in zip(gate, body)]}


def stress(folder, netlist, ports=SAMPLER_PORTS, prefix="xdut.xs."):
    """Largest device voltages of the sampler over every stress case in the folder."""
    subcircuit, devices = read_devices(netlist)

    # map each net to its column, with None for ground
    ports = {name.upper(): column for name, column in ports.items()}
    columns = {}
    for _, _, *nets in devices:
        for net in nets:
            columns[net] = None if net == "0" else ports.get(net.upper(), f"v({prefix}{net.lower()})")
    needed = sorted({column for column in columns.values() if column is not None})

    # find the cases
    try:
        cases = sorted(name for name in os.listdir(folder) if name.startswith("stress_") and name.endswith(".txt"))
    except OSError as error:
        raise PostError(f"cannot list {folder}: {error.strerror}") from None
    if not cases:
        raise PostError(f"{folder} holds no stress_*.txt waveforms")

    # An extracted block names an inner net xdut.xs_net where the schematic names it xdut.xs.net.
    flat = {column: column.replace(prefix, prefix[:-1] + "_") for column in needed if column.startswith(f"v({prefix}")}

    figures = dict.fromkeys(["worst_v", *STRESS_FIGURES.values()], 0.0)
    worst = None
    for case in cases:
        path = os.path.join(folder, case)

        # read the case
        header = read_header(path)
        for net, column in columns.items():
            if column is not None and column not in header and flat.get(column) not in header:
                raise PostError(f"{path} has no column {column} for net {net} of {subcircuit}")
        found = [column if column in header else flat[column] for column in needed]
        values = read_table(path, ["time", *found])
        for column, name in zip(needed, found):
            values[column] = values[name]
        times = values["time"]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise PostError(f"{path} has times that do not rise")
        ground = [0.0] * len(times)

        # take each device's peaks
        for device, kind, *nets in devices:
            drain, gate, source, body = (ground if columns[net] is None else values[columns[net]] for net in nets)
            for quantity, trace in device_stress(kind, drain, gate, source, body).items():
                index = max(range(len(trace)), key=trace.__getitem__)
                figure = STRESS_FIGURES[quantity]
                figures[figure] = max(figures[figure], trace[index])
                if worst is None or trace[index] > worst[0]:
                    worst = (trace[index], quantity, device, case, times[index])

    peak, quantity, device, case, time = worst
    figures["worst_v"] = peak
    print(f"plumb.posts stress: the worst is {quantity} of {device} in {subcircuit} at {peak:.4g} V, "
          f"{case} at {time * 1e9:.4g} ns", file=sys.stderr)
    return figures


POSTS = {"unitcap": unitcap, "arraycap": arraycap, "drive": drive, "split": split, "drvsettle": drvsettle,
         "weights": weights, "settle": settle, "track": track, "droop": droop, "energy": energy, "stress": stress}

# posts that read the sizing record as well as the run's output
RECORD_POSTS = {"drive"}

# posts that read the sampler's netlist
NETLIST_POSTS = {"stress"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if argv else None
    if name not in POSTS or len(argv) != (2 if name in RECORD_POSTS | NETLIST_POSTS else 1):
        print(f"usage: python3 -m plumb.posts {{{','.join(sorted(set(POSTS) - RECORD_POSTS - NETLIST_POSTS))}}}\n"
              f"       python3 -m plumb.posts {{{','.join(sorted(RECORD_POSTS))}}} RECORD\n"
              f"       python3 -m plumb.posts {{{','.join(sorted(NETLIST_POSTS))}}} NETLIST", file=sys.stderr)
        return 2
    return serve("plumb.posts", name, POSTS[name], argv[1:])


def serve(program, name, post, arguments=()):
    """Run one post on the run folder that signoff names, print its figures, and return the exit status."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = post(folder, *arguments)
    except PostError as error:
        print(f"{program} {name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
