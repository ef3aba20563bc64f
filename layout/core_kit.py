"""Loading the kit's PCell library (SG13_dev) into KLayout's Python module."""
import os
import sys
import tempfile

# the kit's PCell loader writes its preprocessed modules under fixed names in the temporary
# folder: a private one keeps two layout runs on one machine apart
tempfile.tempdir = tempfile.mkdtemp(prefix="nowla_kit_")

KLAYOUT_PATH = os.environ.get("KLAYOUT_PATH") or os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
_PY = os.path.join(KLAYOUT_PATH, "python")
sys.path[:0] = [_PY, os.path.join(_PY, "pycell4klayout-api", "source", "python")]

import klayout.db as pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

UM = 1000  # database units per um (1 nm grid)


def pcell(layout, name, **params):
    """One kit PCell variant; parameters as strings such as '2u'."""
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell
