"""The drawn blocks' layout scripts run side by side with another build.

The kit's PCell library writes each module it preprocesses to a fixed name in the
temporary directory. Here every such name in a shared temporary directory is already
taken by a directory, as another build's files would be, so a script that let the kit
write there would stop; each script must keep to a private directory of its own.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PCELL_MODULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/ihp"


@pytest.mark.parametrize("block", ["gilbert_core", "lo_buffer_iq"])
def test_script_keeps_out_of_the_shared_temporary_directory(block, tmp_path):
    modules = sorted(PCELL_MODULES.glob("*_code.py"))
    assert modules, f"no PCell modules under {PCELL_MODULES}"
    shared = tmp_path / "shared_tmp"
    for module in modules:
        (shared / f"{module.stem}_pre.py").mkdir(parents=True)
    work = tmp_path / "work"
    work.mkdir()
    python = os.environ.get("PYTHON_EXE", sys.executable)
    run = subprocess.run(
        [python, str(ROOT / "layout" / f"{block}.py")],
        cwd=work, env={**os.environ, "TMPDIR": str(shared)},
        capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert (work / "build" / "layout" / f"{block}.gds").stat().st_size > 0
    assert sorted(path.name for path in shared.iterdir()) == sorted(f"{m.stem}_pre.py" for m in modules)
