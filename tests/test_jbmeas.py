# ------------------------------------------------------------------
# test_jbmeas.py  Known answers for the bench measurements
# ------------------------------------------------------------------
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import jbmeas  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ngspice(deck, folder, **parameters):
    """Run a case deck in folder; parameters given here come after the deck's own, so they win."""
    given = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    (folder / deck).write_text((CASES / deck).read_text().replace("\n.control", "\n" + given + ".control", 1))
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


# tones

def test_tone_amplitude_and_phase():
    time = np.linspace(0, 2e-6, 40001)
    value = 0.25 * np.cos(2 * np.pi * 1e6 * time - 0.3)
    amplitude = jbmeas.tone(time, value, 1e6, 0, 2e-6)
    assert abs(amplitude) == pytest.approx(0.25, rel=1e-4)
    assert np.angle(amplitude) == pytest.approx(-0.3, abs=1e-3)


def test_tone_rejects_a_broken_window():
    time = np.linspace(0, 2e-6, 4001)
    with pytest.raises(jbmeas.MeasureError, match="whole number"):
        jbmeas.tone(time, np.sin(time), 1e6, 0, 1.5e-6)
    with pytest.raises(jbmeas.MeasureError, match="does not cover"):
        jbmeas.tone(time, np.sin(time), 1e6, 1e-6, 3e-6)
    with pytest.raises(jbmeas.MeasureError, match="too coarse"):
        jbmeas.tone(time[::200], np.sin(time[::200]), 100e6, 0, 1e-6)


@pytest.mark.parametrize("low, high", [(0.3, 0.02), (0.02, 0.3)])
def test_two_unequal_tones_in_both_orders(tmp_path, low, high):
    """Two known tones through the func deck's path: ngspice's record, then the product integrals."""
    ngspice("two_tones.sp", tmp_path, low=low, high=high)
    figures = jbmeas.func_figures(tmp_path)
    assert figures["pass_db"] == pytest.approx(20 * math.log10(low / 0.1), abs=0.01)
    assert figures["stop_db"] == pytest.approx(20 * math.log10(low / high), abs=0.01)


def test_hd3_of_a_known_third():
    time = np.linspace(0, 2e-6, 80001)
    value = 0.4 * np.sin(2 * np.pi * 1e6 * time) + 0.004 * np.sin(2 * np.pi * 3e6 * time)
    hd3, swing = jbmeas.hd3_figure(time, value, 1e6, 0, 2e-6)
    assert hd3 == pytest.approx(-40, abs=0.01)
    assert swing == pytest.approx(0.8, rel=1e-4)


# files

def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(jbmeas.MeasureError, match="missing"):
        jbmeas.read_wave(tmp_path / "func_wave.txt", 2)
    (tmp_path / "func_wave.txt").write_text("0 1 0 2\n1e-9 nan 1e-9 2\n")
    with pytest.raises(jbmeas.MeasureError, match="finite"):
        jbmeas.func_figures(tmp_path)
    (tmp_path / "func_wave.txt").write_text("0 1 0\n1e-9 1 1e-9\n")
    with pytest.raises(jbmeas.MeasureError, match="expected 4"):
        jbmeas.func_figures(tmp_path)
    (tmp_path / "func_wave.txt").write_text("0 1 0 x\n")
    with pytest.raises(jbmeas.MeasureError, match="not a row"):
        jbmeas.func_figures(tmp_path)


def test_ota_post_fails_without_its_files(tmp_path):
    with pytest.raises(jbmeas.MeasureError, match="missing"):
        jbmeas.ota_figures(tmp_path)


# loops

def two_pole(frequency):
    s = 2j * np.pi * frequency
    return 50 / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 30e6)))


def test_loop_gain_of_a_known_loop(tmp_path):
    """The probe and Middlebrook's combination, as the ota deck uses them, on a two-pole loop."""
    ngspice("tian_loop.sp", tmp_path)
    frequency, (voltage_ratio,) = jbmeas.read_complex(tmp_path / "tv.txt", 1)
    _, (current_ratio,) = jbmeas.read_complex(tmp_path / "ti.txt", 1)
    loop = jbmeas.middlebrook(voltage_ratio, current_ratio)
    assert np.max(np.abs(loop / two_pole(frequency) - 1)) < 1e-6
    crossover, margin, low = jbmeas.loop_margin(frequency, loop)
    fine = np.logspace(6, 9, 200001)
    exact = fine[np.argmin(np.abs(np.abs(two_pole(fine)) - 1))]
    assert crossover == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(two_pole(exact))), abs=0.3)
    assert low == pytest.approx(20 * math.log10(50), abs=0.01)


def test_positive_feedback_is_refused():
    frequency = np.logspace(3, 9, 200)
    with pytest.raises(jbmeas.MeasureError, match="positive feedback"):
        jbmeas.loop_margin(frequency, -two_pole(frequency))


def test_no_crossover_fails():
    frequency = np.logspace(3, 9, 200)
    with pytest.raises(jbmeas.MeasureError, match="never falls"):
        jbmeas.loop_margin(frequency, 1e6 * np.ones_like(frequency))
    with pytest.raises(jbmeas.MeasureError, match="starts at"):
        jbmeas.loop_margin(frequency, 0.5 * np.ones_like(frequency))


# responses and trim

def butterworth(frequency, corner):
    s = 1j * frequency / corner
    return 1 / (s * s + math.sqrt(2) * s + 1)


def test_cutoff_of_a_butterworth():
    frequency = np.logspace(5, 8.3, 265)
    assert jbmeas.cutoff(frequency, butterworth(frequency, 20e6)) == pytest.approx(20e6, rel=1e-3)
    assert jbmeas.cutoff(frequency, 3 * butterworth(frequency, 9.7e6)) == pytest.approx(9.7e6, rel=1e-3)


def test_best_code_in_both_orders():
    assert jbmeas.best_code({3: 19.0e6, 4: 20.5e6}, 20e6) == 4
    assert jbmeas.best_code({3: 20.5e6, 4: 19.0e6}, 20e6) == 3
    assert jbmeas.best_code({5: 10.2e6, 2: 9.9e6}, 10e6) == 2
    with pytest.raises(jbmeas.MeasureError):
        jbmeas.best_code({}, 20e6)


def test_ngspice_is_there():
    assert shutil.which("ngspice"), "ngspice is needed by every bench"
