"""The kit's PCell library (SG13_dev), loaded for a drawn block's layout script."""

import os
import sys
import tempfile
from pathlib import Path

# The kit's PCell library writes each module it preprocesses under a fixed name in the
# temporary directory and deletes it once loaded, so two layout scripts started together
# (two faults' builds in sign-off) delete each other's files and one stops. A private
# directory for this run keeps them apart; it is removed when the script ends.
PRIVATE_TMP = tempfile.TemporaryDirectory(prefix="pcells_")
tempfile.tempdir = PRIVATE_TMP.name

PCELL_PATH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(PCELL_PATH), str(PCELL_PATH / "pycell4klayout-api/source/python")]

import pya  # noqa: E402,F401  the kit's PCell library registers through pya
import sg13g2_pycell_lib  # noqa: E402,F401
