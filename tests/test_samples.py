# ------------------------------------------------------------------
# test_samples.py  Known answers for the mismatch-sample statistics (tools/samples.py)
# ------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import samples  # noqa: E402


def write(folder, logs):
    for index, text in enumerate(logs, 1):
        run = folder / f"ss_sample_{index}"
        run.mkdir()
        (run / "run.log").write_text(text)


def test_mean_and_deviation_known_answer(tmp_path):
    write(tmp_path, ["cm_margin_ua = 200\nnoise line\n", "cm_margin_ua = 240\n", "cm_margin_ua = 280\n"])
    values, empty, count = samples.collect(tmp_path)
    assert (empty, count) == ([], 3)
    mean, sigma, least, largest = samples.statistics(values["cm_margin_ua"])
    assert (mean, sigma, least, largest) == (240.0, 40.0, 200.0, 280.0)


def test_both_orders_give_the_same_extremes():
    assert samples.statistics([3.0, 1.0])[2:] == samples.statistics([1.0, 3.0])[2:] == (1.0, 3.0)


def test_table_and_a_sample_without_figures(tmp_path):
    folder = tmp_path / "otacm"
    folder.mkdir()
    write(folder, ["a_ua = 1\n", "a_ua = 3\n", "Error: no figures\n"])
    out = tmp_path / "table.md"
    assert samples.main(["samples.py", str(folder), str(out)]) == 1
    text = out.read_text()
    assert "| a_ua | 2 | 1.414 | 1 | 3 | 1.41 |" in text
    assert "no figures: ss_sample_3" in text


def test_garbled_twice_or_missing_input_fails(tmp_path):
    with pytest.raises(ValueError):
        samples.figures("x_ua = nan\n")
    with pytest.raises(ValueError):
        samples.figures("x_ua = 1\nx_ua = 2\n")
    with pytest.raises(ValueError):
        samples.figures("x_ua = abc\n")
    with pytest.raises(SystemExit):
        samples.main(["samples.py", str(tmp_path / "none"), str(tmp_path / "out.md")])
    with pytest.raises(SystemExit):
        samples.main(["samples.py", str(tmp_path), str(tmp_path / "out.md")])
