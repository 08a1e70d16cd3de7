# Makefile variables for tests

import re
from pathlib import Path

ROOT = Path(__file__).parent.parent


def make_variable(name):
    """The value of a ':=' variable of the Makefile."""
    for line in (ROOT / "Makefile").read_text().splitlines():
        match = re.match(rf"^{re.escape(name)}\s*:?=\s*(.*)$", line)
        if match:
            return match.group(1).strip()
    raise AssertionError(f"the Makefile sets no {name}")
