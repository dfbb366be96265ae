# ------------------------------------------------------------------
# test_datasheet.py  Known answers for the datasheet generator
# ------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
LINES = ["gain,tt wide=1,50,dB,schematic", "gain,tt wide=1,42,dB,schematic", "gain,ss wide=1,41,dB,schematic",
         "gain,ff wide=1,55,dB,schematic", "band,tt,19.5,MHz,schematic", "band,tt,20.6,MHz,schematic",
         "band,ss,20.1,MHz,schematic", "pm,ss wide=1 sample 1,50,deg,schematic",
         "pm,ss wide=1 sample 1,48,deg,schematic", "pm,ss wide=1 sample 2,46,deg,schematic",
         "pm,ss wide=0 sample 1,60,deg,schematic"]
GAIN = datasheet.Row("gain", "jb", "project", "ota.gain_db", "dB", "gain", low=40.0)
BAND = datasheet.Row("band", "jb", "project", "trim.fc_mhz", "MHz", "band", low=19.2, high=20.8)
PM = datasheet.Row("pm", "jb", "project", "ota.pm_deg", "deg", "pm", low=47.0, samples=40, corners=("ss",))


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return datasheet.read_values(path)


@pytest.mark.parametrize("order", [1, -1])
def test_min_typ_max_and_status_in_either_order(tmp_path, order):
    table = values(tmp_path, LINES[::order])
    gain = datasheet.summary(GAIN, table)
    assert (gain["min"], gain["typ"], gain["max"], gain["several"], gain["status"]) == (41, 42, 55, True, "met")
    band = datasheet.summary(BAND, table)
    # the nearest either limit: 20.6 is 0.2 MHz from 20.8, 19.5 is 0.3 MHz from 19.2
    assert (band["min"], band["typ"], band["max"], band["status"]) == (19.5, 20.6, 20.6, "met")
    pm = datasheet.summary(PM, table)
    assert (pm["typ"], pm["mismatch"], pm["status"]) == (None, True, "missed")
    missing = datasheet.Row("none", "jb", "project", "x.y", "dB", "none", low=0.0)
    assert datasheet.summary(missing, table)["status"] == "not run"


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_statistics_per_mode(tmp_path, order):
    groups = datasheet.mismatch_groups(tmp_path, PM, values(tmp_path, LINES[::order]))
    runs, numbers = groups["wide"]
    count, mean, sigma, worst = datasheet.statistics(PM, numbers)
    assert (runs, count, worst) == (2, 3, 46)
    assert mean == pytest.approx(48)
    assert sigma == pytest.approx(2)
    assert groups["narrow"][0] == 1


def test_a_missing_or_garbled_values_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    for text in ("row,where,value\ngain,tt,1\n", HEADER + "gain,tt,fast,dB,schematic\n",
                 HEADER + "gain,tt,1,dB\n", HEADER + "gain,,1,dB,schematic\n", HEADER + "gain,tt,nan,dB,schematic\n"):
        path.write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_values(path)


DOC = """# title

<!-- generated: one -->
old
<!-- end: one -->

text

<!-- generated: two -->
<!-- end: two -->
"""


def test_missing_or_unpaired_markers_fail():
    names = ("one", "two")
    assert datasheet.markers(DOC, names) == {"one": (2, 4), "two": (8, 9)}
    broken = {"missing": DOC.replace("<!-- generated: two -->\n<!-- end: two -->\n", ""),
              "no end": DOC.replace("<!-- end: one -->\n", ""),
              "no start": DOC.replace("<!-- generated: two -->\n", ""),
              "twice": DOC + "<!-- generated: one -->\n<!-- end: one -->\n",
              "unknown": DOC + "<!-- generated: three -->\n<!-- end: three -->\n"}
    for text in broken.values():
        with pytest.raises(datasheet.DatasheetError):
            datasheet.markers(text, names)


def test_rewriting_twice_gives_the_same_text():
    blocks = {"one": "| a |\n| --- |\n| 1 |", "two": "new\n"}
    once = datasheet.rewrite(DOC, blocks)
    assert once == datasheet.rewrite(once, blocks)
    assert "old" not in once and once.startswith("# title\n") and once.endswith("<!-- end: two -->\n")


def test_the_datasheet_holds_every_block():
    text = (ROOT / "doc" / "datasheet.md").read_text()
    assert set(datasheet.markers(text, datasheet.BLOCKS)) == set(datasheet.BLOCKS)


def test_noise_budget_is_read_and_must_add_up(tmp_path):
    for corner in datasheet.BUDGET_CORNERS:
        folder = tmp_path / "noise" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("code = 0\nnoise_uvrms = 142\nnoise_share_r2_pct = 60.5\n"
                                            "noise_share_ota1_pair_pct = 39.5\n")
    budget = datasheet.read_budget(tmp_path)
    assert budget["ss_hot"] == {"r2": 60.5, "ota1_pair": 39.5}
    (tmp_path / "noise" / "tt" / "command.log").write_text("noise_share_r2_pct = 60.5\nnoise_share_r3_pct = 30\n")
    with pytest.raises(datasheet.DatasheetError, match="adds up"):
        datasheet.read_budget(tmp_path)
    (tmp_path / "noise" / "tt" / "command.log").write_text("noise_uvrms = 142\n")
    with pytest.raises(datasheet.DatasheetError, match="no noise budget"):
        datasheet.read_budget(tmp_path)
    (tmp_path / "noise" / "tt" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_budget(tmp_path)
