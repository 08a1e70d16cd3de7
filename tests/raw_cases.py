# Raw file cases of the fit

import shutil
import subprocess
import tempfile
from pathlib import Path

from plumb import kit
from plumb.fit import KitNgspice, fit_deck

SIDES = [1.0, 2.0, 4.0]
PAIRS = 2
SEED = 1


def write_raw_cases(folder):
    """A raw file of two pairs at three sides, cut in the middle of its values and overwritten with text."""
    folder = Path(folder)
    work = Path(tempfile.mkdtemp(prefix="plumb-raw-"))
    try:
        # run a deck of two pairs at three sides
        (work / "run.sp").write_text(fit_deck(kit.DEFAULT_KIT, "tt_mm", SEED, SIDES, PAIRS))
        shutil.copyfile(kit.combined(kit.DEFAULT_KIT) / "spinit", work / ".spiceinit")
        code = KitNgspice.run(work / "run.sp", cwd=work, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        if code != 0:
            raise RuntimeError(f"ngspice failed with exit {code}")
        data = (work / "run.raw").read_bytes()
    finally:
        shutil.rmtree(work, ignore_errors=True)

    # keep it whole, cut it in the middle of the values, and overwrite the values with text
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    (folder / "good.raw").write_bytes(data)
    (folder / "truncated.raw").write_bytes(data[:start + (len(data) - start) // 2])
    text = (b"garbled " * len(data))[:len(data) - start]
    (folder / "garbled.raw").write_bytes(data[:start] + text)
    print(f"wrote good.raw, truncated.raw and garbled.raw in {folder}")
    return folder
