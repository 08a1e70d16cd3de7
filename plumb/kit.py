# Process kit access and ngspice runs

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

DEFAULT_KIT = "sky130A"
RUN_SECONDS = 300

# files of the combined model set, in the order that the kit's own library sections include them
MODELS = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
PASSIVES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


class KitError(RuntimeError):
    pass


def combined(kit):
    """The folder of the combined ngspice models of a kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so no kit can be found")
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", kit or ""):
        raise KitError(f"{kit!r} is not a kit name")
    folder = Path(root) / kit / "libs.tech" / "combined"
    if not (folder / "continuous" / "models_capacitors.spice").is_file():
        raise KitError(f"kit {kit} is not on this machine: no combined models under {Path(root) / kit}")
    return folder


def read_kit_file(kit, name):
    path = combined(kit) / name
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def kit_parameter(text, name, where):
    """The nominal value of a kit parameter, the first number after its name."""
    match = re.search(rf"\b{re.escape(name)}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not match:
        raise KitError(f"{where} does not set {name}")
    return float(match.group(1))


def stated_mismatch(kit):
    """Single-device MIM mismatch term of the model, %um on the effective area."""
    text = read_kit_file(kit, "continuous/models_global.spice")
    return kit_parameter(text, "sw_mm_cmim", "models_global.spice") * 100


def mim_nominal(kit):
    """Nominal MIM density in fF/um2 and edge bias in um."""
    text = read_kit_file(kit, "continuous/parameters_cap_nom.spice")
    density = kit_parameter(text, "sw_cap_mim_ca", "parameters_cap_nom.spice") * 1e15
    bias = kit_parameter(text, "sw_cap_mim_dw", "parameters_cap_nom.spice") * 1e6
    return density, bias


def corner_header(kit, process, passives="typical", temp=27, mismatch=False):
    """Model lines of one corner, built from the combined model set as its library sections are."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"{process!r} is not a process corner")
    if passives not in PASSIVES:
        raise KitError(f"{passives!r} is not a passive corner (typical, high or low)")
    folder = combined(kit)
    parameters, rescap = PASSIVES[passives]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/{name}.spice" for name in MODELS]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        if not (folder / name).is_file():
            raise KitError(f"kit {kit} has no {name}")
        lines.append(f".include {folder / name}")
    lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, outputs, keep=None, settings="", seconds=None):
    """Run one deck in a folder of its own, with one thread, and return the text of each output.

    settings go into the run's .spiceinit ahead of the thread count."""
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    folder = Path(tempfile.mkdtemp(prefix="plumb-ngspice-"))
    try:
        (folder / "run.sp").write_text(deck)
        (folder / ".spiceinit").write_text(settings + "\nset num_threads=1\n" if settings else "set num_threads=1\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=seconds or RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise KitError(f"ngspice did not finish within {seconds or RUN_SECONDS} s") from None
        log = result.stdout + result.stderr
        if keep:
            Path(keep).write_text(log)
        errors = [line for line in log.splitlines()
                  if re.search(r"\berror\b|could not find|no such|unknown", line, re.IGNORECASE)]
        if result.returncode != 0 or errors:
            detail = "; ".join(errors[:3]) or f"exit {result.returncode}"
            raise KitError(f"ngspice failed: {detail}")
        texts = {}
        for name in outputs:
            path = folder / name
            if not path.is_file():
                raise KitError(f"ngspice wrote no {name}")
            texts[name] = path.read_text()
        return texts
    finally:
        shutil.rmtree(folder, ignore_errors=True)
