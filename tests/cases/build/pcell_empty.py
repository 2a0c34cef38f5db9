"""Run under klayout -zz (tests/test_build.py): asks escra.pcell for a PCell that
does not exist and for a pmosHV of zero width; each must stop with EscraError.
Prints one line per case: 'CASE: <error line>' or 'CASE: no error'."""
import os
import sys

sys.path.insert(0, os.environ["ESCRA_ROOT"])
import klayout.db as db  # noqa: E402

from escra.errors import EscraError  # noqa: E402
from escra.kit import Kit  # noqa: E402
from escra import pcell  # noqa: E402

kit = Kit()
for case, name, params in (("unknown", "nosuchdevice", {"w": "1u", "l": "1u"}),
                           ("empty", "pmosHV", {"w": "0u", "l": "1u", "ng": "1"}),
                           ("nonstring", "pmosHV", {"w": 1e-6, "l": "1u", "ng": "1"}),
                           ("fine", "pmosHV", {"w": "1u", "l": "1u", "ng": "1"})):
    layout = db.Layout()
    try:
        pcell.instantiate(layout, name, params, "emptycell", kit)
        print(f"{case}: no error")
    except EscraError as exc:
        print(f"{case}: {exc.line()}")
