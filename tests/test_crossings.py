# ------------------------------------------------------------------
# test_crossings.py  Known answers for the crossings table's writer
# ------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402


def test_the_table_names_the_extracted_block_and_the_schematics():
    cells = {"jb_otacm": "build/layout/jb_otacm.gds", "jb_bias": "", "jb_capbank": ""}
    assert crossings.netlists(cells) == ("jb_otacm ran as its extracted layout (capacitance only); "
                                         "jb_bias, jb_capbank from their schematics.")


def test_without_a_layout_every_figure_is_the_schematics():
    assert crossings.netlists({"jb_bias": "", "jb_otacm": ""}) == "Every figure comes from the schematics."


def test_the_configuration_lists_every_leaf_block():
    _, _, cells = crossings.configuration()
    assert cells["jb_otacm"] and set(cells) >= {"jb_bias", "jb_capbank", "jb_modesw"}


def test_a_row_takes_only_the_settings_that_it_names():
    row = {"name": "ota_ugf", "min": 200.0, "at": {"wide": 1}}
    assert crossings.in_row(row, "ss_low_rc temp=-20.0 vdd=1.62 wide=1.0")
    assert not crossings.in_row(row, "ss_low_rc temp=-20.0 vdd=1.62 wide=0.0")
    assert crossings.in_row({"name": "pm_dm", "at": {"wide": [0, 1]}}, "ss_low_rc wide=0.0")
    assert crossings.in_row({"name": "noise"}, "ss_hot")


def test_a_swept_corner_gives_the_values_it_ran_at():
    corner = {"name": "ss_low_rc", "vdd": 1.8, "temp": 27}
    assert crossings.swept(corner, {"vdd": {1.98, 1.62}}, "vdd") == "1.62 and 1.98"
    assert crossings.swept(corner, {"vdd": {1.98, 1.62}}, "temp") == "27"


def test_a_row_with_its_own_supply_leaves_the_corner_its_own():
    wheres = ["ff_cold", "ff_cold vdd=1.62", "ss_low_rc wide=1.0", "tt_low_rc temp=-20.0 vdd=1.62",
              "tt_low_rc temp=100.0 vdd=1.98"]
    found = crossings.sweeps(wheres)
    assert "vdd" not in found.get("ff_cold", {})
    assert found["tt_low_rc"] == {"vdd": {1.62, 1.98}, "temp": {-20.0, 100.0}}
    corner = {"name": "ff_cold", "vdd": 1.98, "temp": -20}
    assert crossings.swept(corner, found.get("ff_cold", {}), "vdd") == "1.98"


def test_a_row_that_names_its_corners_is_judged_there_alone():
    row = {"name": "tune_fc_crossing", "corners": ["ff_high_rc_high_supply"]}
    assert crossings.named(row, "ff_high_rc_high_supply")
    assert not crossings.named(row, "ff_cold")
    assert crossings.named({"name": "noise"}, "ff_cold")
