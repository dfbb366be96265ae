"""tools/symmetry.py: the drawn block's extraction is symmetric, and the check finds an asymmetry."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "symmetry_asymmetric.spice"
PAIRS = ["--pair", "inp:inn", "--pair", "xota_x1a:xota_x1b"]


def run(*args):
    p = subprocess.run([sys.executable, str(ROOT / "tools" / "symmetry.py"), *map(str, args)],
                       capture_output=True, text=True, cwd=ROOT)
    return p.returncode, p.stdout.splitlines()


def test_extracted_block_is_symmetric():
    netlist = ROOT / "build" / "extracted" / "jb_otacm.spice"
    assert netlist.is_file(), "build/extracted/jb_otacm.spice is missing: run make layout"
    rc, out = run(netlist)
    assert rc == 0, "\n".join(out)


def test_case_asymmetry_is_flagged():
    rc, out = run(CASE, *PAIRS)
    assert rc == 1
    assert out[:-1] == ["symmetry: inp/inn to xota_xm: 2.000 fF against 3.000 fF"]


def test_case_with_halves_swapped_is_flagged(tmp_path):
    twin = {"inp": "inn", "inn": "inp", "xota_x1a": "xota_x1b", "xota_x1b": "xota_x1a"}
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(re.sub(r"\b(inp|inn|xota_x1a|xota_x1b)\b", lambda m: twin[m[1]], CASE.read_text()))
    rc, out = run(swapped, *PAIRS)
    assert rc == 1
    assert out[:-1] == ["symmetry: inp/inn to xota_xm: 3.000 fF against 2.000 fF"]


def test_garbled_missing_or_incomplete_input_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("3e-15", "three"))
    assert run(garbled, *PAIRS)[0] == 2
    assert run(tmp_path / "missing.spice", *PAIRS)[0] == 2
    assert run(CASE, "--pair", "inp:inq")[0] == 2
