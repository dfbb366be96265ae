# ------------------------------------------------------------------
# test_schematics.py  Leaf netlists: pins, junction areas, no writer, drawable leaves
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
    "jb_rcrep": "vc vth rst chg mode trial0 trial1 trial2 trial3 vdd vss",
    "jb_cmp": "inp inn clk q vdd vss",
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


# the leaves of the drawn block jb_otacm: the kit's LVS fails on ideal elements, and the
# kit's MIM generator draws 30 um a side at most
DRAWN = ("jb_ota", "jb_cmfb")


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_leaves_hold_only_kit_devices(cell):
    body = re.search(rf"(?ims)^\.subckt {cell} .*?$(.*?)^\.ends", netlist(cell))[1]
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        assert words[0][0] in "Xx" and any(word.startswith("sky130_fd_pr__") for word in words), \
            f"{words[0]} of {cell} is no kit device"


@pytest.mark.parametrize("cell", DRAWN)
def test_mim_units_fit_the_generator(cell):
    mims = [line for line in netlist(cell).splitlines() if "sky130_fd_pr__cap_mim_m3_1" in line]
    assert mims, f"{cell} holds no MIM"
    for line in mims:
        for key in ("W", "L"):
            assert float(re.search(rf"\b{key}=(\S+)", line)[1]) <= 30, f"{line.split()[0]} of {cell} has {key} over 30 um"


def test_cm_capacitor_is_four_units():
    line = next(line for line in netlist("jb_cmfb").splitlines() if line.startswith("XCCMC "))
    assert re.search(r"\bW=18 L=18\b", line) and re.search(r"\bm=4\b", line), line
