# Raw file cases of the fit

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from plumb import kit
from plumb.fit import KitNgspice, fit_deck

HERE = Path(__file__).parent
SIDES = [1.0, 2.0, 4.0]
PAIRS = 2
SEED = 1


def main():
    folder = Path(tempfile.mkdtemp(prefix="plumb-raw-"))
    try:
        # run a deck of two pairs at three sides
        (folder / "run.sp").write_text(fit_deck(kit.DEFAULT_KIT, "tt_mm", SEED, SIDES, PAIRS))
        shutil.copyfile(kit.combined(kit.DEFAULT_KIT) / "spinit", folder / ".spiceinit")
        code = KitNgspice.run(folder / "run.sp", cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        if code != 0:
            sys.exit(f"ngspice failed with exit {code}")
        data = (folder / "run.raw").read_bytes()
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    # keep it whole, cut it in the middle of the values, and overwrite the values with text
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    (HERE / "good.raw").write_bytes(data)
    (HERE / "truncated.raw").write_bytes(data[:start + (len(data) - start) // 2])
    text = (b"garbled " * len(data))[:len(data) - start]
    (HERE / "garbled.raw").write_bytes(data[:start] + text)
    print(f"wrote good.raw, truncated.raw and garbled.raw in {HERE}")


if __name__ == "__main__":
    main()
