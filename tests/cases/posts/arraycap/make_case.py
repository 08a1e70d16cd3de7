# Ideal-weight case of the arraycap post

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).parent
ROOT = HERE.parents[3]


def deck_with_standins():
    """The bench deck with the ideal stand-in cells placed ahead of its .end line."""
    deck = (ROOT / "benches" / "arraycap.sp").read_text().rstrip()
    if not deck.endswith("\n.end"):
        sys.exit("benches/arraycap.sp does not close with .end")
    return deck[:-len(".end")] + (HERE / "standin.sp").read_text() + ".end\n"


def run(folder):
    (folder / "arraycap.sp").write_text(deck_with_standins())
    result = subprocess.run(["ngspice", "-b", "arraycap.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=60)
    if result.returncode != 0 or not (folder / "arraycap.txt").exists():
        sys.exit(f"ngspice failed with exit {result.returncode}:\n{result.stdout}{result.stderr}")
    return folder / "arraycap.txt"


def main():
    folder = Path(tempfile.mkdtemp(prefix="plumb-arraycap-"))
    try:
        # run the deck on the stand-ins and keep its table
        shutil.copyfile(run(folder), HERE / "arraycap.txt")
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    print(f"wrote arraycap.txt in {HERE}")


if __name__ == "__main__":
    main()
