# ------------------------------------------------------------------
# test_schematics.py  Leaf netlists: pins, junction areas, no writer
# ------------------------------------------------------------------
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "cells"

# the pins that the SPICE levels above call each leaf with, in order
PINS = {
    "jb_ota": "inp inn oxp oxn cmc ib1 ib2 ib3 vdd vss",
    "jb_cmfb": "senp senn vcm cmc ibc vdd vss",
    "jb_bias": "mode vcm ib1_a ib2_a ib3_a ibc_a ib1_b ib2_b ib3_b ibc_b vdd vss",
    "jb_capbank": "out vg t0 t1 t2 t3 vdd vss",
    "jb_modesw": "a b en vdd vss",
}


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make netlist"
    return re.sub(r"\n\+", " ", path.read_text())


def test_every_leaf_is_a_drawn_schematic():
    assert sorted(path.stem for path in (ROOT / "cells").glob("*.sch")) == sorted(PINS)
    assert not (ROOT / "cells" / "src").exists()
    assert not list((ROOT / "tools").glob("schgen*"))


@pytest.mark.parametrize("cell", sorted(PINS))
def test_pins_in_the_order_the_levels_above_use(cell):
    header = re.search(rf"(?im)^\.subckt {cell} (.*)$", netlist(cell))
    assert header, f"no .subckt {cell}"
    assert header[1].split() == PINS[cell].split()


@pytest.mark.parametrize("cell", sorted(PINS))
def test_every_transistor_carries_its_junctions(cell):
    devices = [line for line in netlist(cell).splitlines() if re.search(r"sky130_fd_pr__[np]fet", line)]
    assert devices, f"{cell} holds no transistor"
    for line in devices:
        for key in ("ad", "as", "pd", "ps"):
            value = re.search(rf"\b{key}\s*=\s*(\S+)", line)
            assert value, f"{line.split()[0]} of {cell} has no {key}"
            assert value[1] not in ("0", "0.0"), f"{line.split()[0]} of {cell} has {key} = 0"
