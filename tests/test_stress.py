# Sampler stress post

import pytest

from plumb import posts
from plumb.posts import PostError

LIMIT_V = 1.8
TIMES = [0.0, 1e-9, 2e-9, 3e-9]

SAMPLER = """** sch_path: /work/main/xschem/cdac_sampler.sch
.subckt cdac_sampler VIN TOP SAMPLE SAMPLE_B VREF VDD VSS
*.PININFO VIN:I TOP:O SAMPLE:I SAMPLE_B:I VREF:I VDD:I VSS:I
XMSW TOP G VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
XMP1 A B
+ VREF VREF sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XCB CT CB sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
.end
"""

# columns of every net above, with the ports at block level
COLUMNS = ["v(top)", "v(vin)", "v(vref)", "v(sample)", "v(vdd)", "v(xdut.xs.g)", "v(xdut.xs.a)", "v(xdut.xs.b)"]


def write_netlist(tmp_path, text=SAMPLER):
    path = tmp_path / "cdac_sampler.spice"
    path.write_text(text)
    return path


def write_case(folder, name, levels, times=TIMES):
    """Write a wrdata file with every net at 0 V unless levels give a value or a trace."""
    folder.mkdir(exist_ok=True)
    traces = {}
    for column in COLUMNS:
        level = levels.get(column, 0.0)
        traces[column] = level if isinstance(level, list) else [level] * len(times)
    lines = [" ".join(["time", *traces])]
    for index, time in enumerate(times):
        lines.append(" ".join(repr(value) for value in [time, *(trace[index] for trace in traces.values())]))
    (folder / name).write_text("\n".join(lines) + "\n")


def run(tmp_path, cases, netlist=SAMPLER):
    folder = tmp_path / "run"
    for name, levels in cases.items():
        write_case(folder, name, levels)
    return posts.stress(folder, write_netlist(tmp_path, netlist))


# judge the gate

@pytest.mark.parametrize("gate_v", [1.81, 1.79])
def test_gate_over_source(gate_v, tmp_path):
    figures = run(tmp_path, {"stress_tt.txt": {"v(xdut.xs.g)": [0.0, gate_v, gate_v, 0.0]}})
    assert figures["worst_v"] == pytest.approx(gate_v, abs=1e-9)
    assert figures["worst_gs"] == pytest.approx(gate_v, abs=1e-9)
    assert figures["worst_gb_accumulation"] == 0
    print(f"gate {gate_v} V over the source: worst_v = {figures['worst_v']:.6g}, "
          f"{'passes' if figures['worst_v'] <= LIMIT_V else 'fails'} against {LIMIT_V} V")
    assert (figures["worst_v"] <= LIMIT_V) == (gate_v < LIMIT_V)


@pytest.mark.parametrize("device, levels, counted", [
    ("nfet", {"v(xdut.xs.g)": -0.5, "v(vin)": 0.1, "v(top)": 0.05}, True),
    ("nfet", {"v(xdut.xs.g)": 0.5, "v(vin)": 0.1, "v(top)": 0.05}, False),
    ("pfet", {"v(vref)": 1.0, "v(xdut.xs.b)": 1.5, "v(xdut.xs.a)": 0.95}, True),
    ("pfet", {"v(vref)": 1.0, "v(xdut.xs.b)": 0.5, "v(xdut.xs.a)": 0.95}, False),
])
def test_gate_to_body_only_in_accumulation(device, levels, counted, tmp_path):
    figures = run(tmp_path, {"stress_tt.txt": levels})
    assert figures["worst_gb_accumulation"] == pytest.approx(0.5 if counted else 0.0, abs=1e-9)
    print(f"{device} gate {'in accumulation' if counted else 'in inversion'}: "
          f"worst_gb_accumulation = {figures['worst_gb_accumulation']:.6g}")


def test_drain_junction(tmp_path):
    figures = run(tmp_path, {"stress_tt.txt": {"v(top)": [0.0, 1.85, 0.0, 0.0], "v(vin)": [0.0, 1.85, 0.0, 0.0],
                                               "v(xdut.xs.g)": [0.0, 1.85, 0.0, 0.0]}})
    assert figures["worst_junction"] == pytest.approx(1.85, abs=1e-9)
    assert figures["worst_v"] == pytest.approx(1.85, abs=1e-9)
    assert figures["worst_ds"] == 0
    print(f"drain 1.85 V over the body: worst_junction = {figures['worst_junction']:.6g}")


# take the worst over devices and cases

@pytest.mark.parametrize("switch_v, pfet_v", [(1.7, 1.75), (1.75, 1.7)])
def test_worst_device(switch_v, pfet_v, tmp_path, capsys):
    levels = {"v(xdut.xs.g)": [0.0, switch_v, 0.0, 0.0],
              "v(vref)": [0.0, 0.0, pfet_v, 0.0], "v(xdut.xs.b)": [0.0, 0.0, pfet_v, 0.0]}
    figures = run(tmp_path, {"stress_tt.txt": levels})
    assert figures["worst_v"] == pytest.approx(1.75, abs=1e-9)
    assert figures["worst_gs"] == pytest.approx(switch_v, abs=1e-9)
    assert figures["worst_ds"] == pytest.approx(pfet_v, abs=1e-9)

    # check the log names the device and the time
    error = capsys.readouterr().err
    assert ("XMSW" if switch_v > pfet_v else "XMP1") in error
    assert ("at 1 ns" if switch_v > pfet_v else "at 2 ns") in error
    print(error.strip())


@pytest.mark.parametrize("first_v, second_v", [(1.7, 1.75), (1.75, 1.7)])
def test_worst_case(first_v, second_v, tmp_path, capsys):
    figures = run(tmp_path, {"stress_ff.txt": {"v(xdut.xs.g)": [0.0, first_v, 0.0, 0.0]},
                             "stress_ss.txt": {"v(xdut.xs.g)": [0.0, second_v, 0.0, 0.0]}})
    assert figures["worst_v"] == pytest.approx(1.75, abs=1e-9)
    error = capsys.readouterr().err
    assert ("stress_ff.txt" if first_v > second_v else "stress_ss.txt") in error
    print(error.strip())


def test_port_mapping_and_prefix(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stress_tt.txt").write_text("time v(in) v(out) v(x1.g)\n0 0 0 0\n1e-9 0.2 0.3 1.6\n")
    figures = posts.stress(folder, write_netlist(tmp_path, ".subckt s VIN TOP VSS\nXM1 top g vin vss "
                                                                 "sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n"),
                           ports={"vin": "v(in)", "Top": "v(out)", "VSS": None}, prefix="x1.")
    assert figures["worst_gs"] == pytest.approx(1.4, abs=1e-9)
    assert figures["worst_gd"] == pytest.approx(1.3, abs=1e-9)
    print(f"own ports and prefix: worst_gs = {figures['worst_gs']:.6g}, worst_gd = {figures['worst_gd']:.6g}")


# refuse bad input

NO_MOS = ".subckt cdac_sampler TOP VSS\nXCB TOP VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n.ends\n"
THREE_NETS = ".subckt cdac_sampler TOP VIN VSS\nXMSW TOP G VIN sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2\n.ends\n"
GOOD = "time " + " ".join(COLUMNS) + "\n" + "\n".join(" ".join(["%g" % time] + ["0"] * len(COLUMNS))
                                                         for time in TIMES) + "\n"


def fault_netlist(kind, tmp_path):
    if kind == "missing netlist":
        return tmp_path / "none.spice"
    return write_netlist(tmp_path, {"no MOS device": NO_MOS, "three nets": THREE_NETS}.get(kind, SAMPLER))


def fault_folder(kind, tmp_path):
    folder = tmp_path / "run"
    if kind == "missing folder":
        return folder
    folder.mkdir()
    lines = GOOD.splitlines()
    texts = {"empty file": "",
             "header only": lines[0] + "\n",
             "not a number": GOOD.replace("\n1e-09 0 ", "\n1e-09 zero "),
             "short row": GOOD.replace("\n2e-09 0 ", "\n2e-09 "),
             "times not rising": GOOD.replace("\n2e-09 ", "\n1e-09 "),
             "no time column": GOOD.replace("time ", "t ", 1),
             "missing net column": GOOD.replace("v(xdut.xs.b)", "v(xdut.xs.bb)")}
    if kind != "no stress files":
        (folder / "stress_tt.txt").write_text(texts.get(kind, GOOD))
    return folder


@pytest.mark.parametrize("kind, message", [
    ("missing netlist", "cannot read"),
    ("no MOS device", "no MOS device"),
    ("three nets", "XMSW has 3 nets"),
    ("missing folder", "cannot list"),
    ("no stress files", "no stress_*.txt"),
    ("empty file", "is empty"),
    ("header only", "no data row"),
    ("not a number", "is not a number"),
    ("short row", "fields"),
    ("times not rising", "do not rise"),
    ("no time column", "column time"),
    ("missing net column", "net B"),
])
def test_bad_input(kind, message, tmp_path):
    netlist, folder = fault_netlist(kind, tmp_path), fault_folder(kind, tmp_path)
    with pytest.raises(PostError, match=message.replace("*", r"\*")) as error:
        posts.stress(folder, netlist)
    print(f"{kind}: {error.value}")


# run the command line

def test_main(monkeypatch, capsys, tmp_path):
    netlist = str(write_netlist(tmp_path))
    folder = tmp_path / "run"
    write_case(folder, "stress_tt.txt", {"v(xdut.xs.g)": [0.0, 1.81, 0.0, 0.0]})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert posts.main(["stress", netlist]) == 0

    # read back the figures, with the log on stderr only
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert set(printed) == {"worst_v", "worst_gs", "worst_gd", "worst_ds", "worst_junction", "worst_gb_accumulation"}
    assert float(printed["worst_v"]) == pytest.approx(1.81, abs=1e-9)
    assert "XMSW" in output.err
    report = [output.out.strip(), output.err.strip()]

    # fail on a garbled file
    (folder / "stress_tt.txt").write_text(GOOD.replace("\n1e-09 0 ", "\n1e-09 zero "))
    assert posts.main(["stress", netlist]) == 1
    output = capsys.readouterr()
    assert output.out == "" and output.err.startswith("plumb.posts stress: ")
    report.append(output.err.strip())

    # refuse a call without the netlist
    assert posts.main(["stress"]) == 2
    assert capsys.readouterr().err.startswith("usage:")
    print("\n".join(report))
