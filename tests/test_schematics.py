# ------------------------------------------------------------------
# test_schematics.py  Committed schematics equal their generators' output
# ------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "cells" / "src").glob("jb_*.py"))


def test_every_leaf_has_a_generator():
    assert CELLS == ["jb_bias", "jb_capbank", "jb_cmfb", "jb_modesw", "jb_ota"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_its_generators_output(tmp_path, cell):
    shutil.copytree(ROOT / "tools", tmp_path / "tools")
    shutil.copytree(ROOT / "cells" / "src", tmp_path / "cells" / "src")
    done = subprocess.run([sys.executable, f"cells/src/{cell}.py"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "cells" / f"{cell}.sch").read_text() == (ROOT / "cells" / f"{cell}.sch").read_text()
