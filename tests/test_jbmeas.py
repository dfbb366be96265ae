# ------------------------------------------------------------------
# test_jbmeas.py  Known answers for the bench measurements
# ------------------------------------------------------------------
import math
import re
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
        jbmeas.ota_figures(tmp_path, "ota.log")


def test_a_sample_reads_its_loops_without_the_open_loop_files(tmp_path):
    """A mismatch sample runs ota.sp alone: its figures come from the loops and the operating
    point, and the same folder read as a corner's run fails on the missing open-loop files."""
    (tmp_path / "ota.log").write_text("device m.xcore.xota1.x1 m.xcore.xota2.x1\nvds 0.5 -0.4\nvdsat 0.1 0.2\n")
    frequency = np.logspace(4, 9.5, 300)
    for code in jbmeas.CODES:
        for ota, scale in ((1, 1.0), (2, 0.5)):
            for dm in (1, 0):
                ratio = 2 * scale * two_pole(frequency) + 1
                table = np.column_stack([frequency, ratio.real, ratio.imag])
                for kind in ("tv", "ti"):
                    np.savetxt(tmp_path / f"{kind}-{code}-{ota}-{dm}.txt", table)
    figures = {(tag, name): value for name, tag, value in jbmeas.ota_figures(tmp_path, "ota.log", open_loop=False)}
    assert figures[("", "vdsat_margin_mv")] == pytest.approx(200)
    assert not [name for _, name in figures if "gain_db" in name or "ugf" in name]
    for ota, scale in ((1, 1.0), (2, 0.5)):
        _, margin, low, _ = jbmeas.loop_margin(frequency, scale * two_pole(frequency))
        assert figures[(f"ota{ota}_code15_", "pm_cm_deg")] == pytest.approx(margin)
        assert figures[(f"ota{ota}_code0_", "dm_loop_db")] == pytest.approx(low)
    assert figures[("ota2_code8_", "pm_dm_deg")] > figures[("ota1_code8_", "pm_dm_deg")]
    with pytest.raises(jbmeas.MeasureError, match="ol-trimmed.txt is missing"):
        jbmeas.ota_figures(tmp_path, "ota.log")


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
    crossover, margin, low, count = jbmeas.loop_margin(frequency, loop)
    assert count == 1
    fine = np.logspace(6, 9, 200001)
    exact = fine[np.argmin(np.abs(np.abs(two_pole(fine)) - 1))]
    assert crossover == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(two_pole(exact))), abs=0.3)
    assert low == pytest.approx(20 * math.log10(50), abs=0.01)


def test_positive_feedback_reads_a_negative_margin():
    frequency = np.logspace(3, 9, 400)
    _, margin, _, _ = jbmeas.loop_margin(frequency, -two_pole(frequency))
    exact = jbmeas.loop_margin(frequency, two_pole(frequency))[1]
    assert margin == pytest.approx(exact - 180, abs=0.5)
    assert margin < 0


def test_loop_that_starts_at_180_degrees():
    """A loop that starts near 180 degrees: the last crossover counts, and its
    phase is read in (-360, 0]."""
    frequency = np.logspace(3, 10, 1401)
    s = 2j * np.pi * frequency
    loop = 300 * (s / (2 * np.pi * 1e6) - 1) / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e9)))
    crossover, margin, low, count = jbmeas.loop_margin(frequency, loop)
    assert count == 1
    fine = np.logspace(8, 10, 200001)
    sf = 2j * np.pi * fine
    dense = 300 * (sf / (2 * np.pi * 1e6) - 1) / ((1 + sf / (2 * np.pi * 1e4)) * (1 + sf / (2 * np.pi * 1e9)))
    exact = fine[np.flatnonzero(np.abs(dense) >= 1)[-1]]
    assert crossover == pytest.approx(exact, rel=2e-3)
    # the zero gives +90, the two poles about -90 and -74 there: about 106 deg of margin
    phase = np.degrees(np.angle(dense[np.flatnonzero(np.abs(dense) >= 1)[-1]]))
    assert margin == pytest.approx(180 - ((-phase) % 360), abs=0.5)
    assert 90 < margin < 120


def exact_margin(loop, fine):
    """Least phase margin over every 0 dB crossing of an analytic loop on a fine grid."""
    values = loop(fine)
    edges = np.flatnonzero((np.abs(values[:-1]) >= 1) != (np.abs(values[1:]) >= 1))
    phases = np.degrees(np.unwrap(np.angle(values)))[edges]
    return [180 - ((-phase) % 360) for phase in phases]


def dm_loop(frequency):
    return two_pole(frequency)


def cm_loop(frequency):
    s = 2j * np.pi * frequency
    return 20 / ((1 + s / (2 * np.pi * 2e6)) * (1 + s / (2 * np.pi * 10e6)))


def test_differential_and_common_mode_loops_through_one_probe(tmp_path):
    """The ota bench's probe subcircuit in a differential loop whose DM and CM margins differ."""
    (tmp_path / "probe.spice").write_text((ROOT / "benches" / "probe.spice").read_text())
    text = (CASES / "tian_differential.sp").read_text().replace("../../benches/probe.spice", "probe.spice")
    (tmp_path / "tian_differential.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "tian_differential.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    fine = np.logspace(5, 9, 400001)
    for dm, exact in ((1, dm_loop), (0, cm_loop)):
        frequency, (voltage_ratio,) = jbmeas.read_complex(tmp_path / f"tv-{dm}.txt", 1)
        _, (current_ratio,) = jbmeas.read_complex(tmp_path / f"ti-{dm}.txt", 1)
        _, margin, low, count = jbmeas.loop_margin(frequency, jbmeas.middlebrook(voltage_ratio, current_ratio))
        assert count == 1
        assert margin == pytest.approx(exact_margin(exact, fine)[0], abs=1.0)
        assert low == pytest.approx(20 * math.log10(abs(exact(frequency[:1])[0])), abs=0.05)
    # the two loops' margins differ by far more than the tolerance, so a swapped DM and CM fails
    assert abs(exact_margin(dm_loop, fine)[0] - exact_margin(cm_loop, fine)[0]) > 5


def resonant_loop(frequency):
    """Three 0 dB crossings: a fall near 20 MHz, then a resonant peak near 100 MHz rises above
    0 dB and falls again."""
    s = 2j * np.pi * frequency
    resonance = 2 * np.pi * 1e8
    return 2e3 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (10 * resonance) + (s / resonance) ** 2))


def test_least_margin_over_three_crossings():
    frequency = np.logspace(3, 9.5, 1301)
    crossover, margin, _, count = jbmeas.loop_margin(frequency, resonant_loop(frequency))
    margins = exact_margin(resonant_loop, np.logspace(6, 9.5, 700001))
    assert count == len(margins) == 3
    assert margin == pytest.approx(min(margins), abs=0.5)
    assert margin < margins[0] - 20
    assert crossover > 1e8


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


# operating point

TABLE = """
     device m.xcore.xota1.xota.xm m.xol1.xota.xm1a.msky m.xcore.xota2.xcmfb.x
      model x1.xm2:plowvt_model.6 x1.xm1:nlowvt_model.2 x1.xm1:nlowvt_model.2
        vds                  {a}                 0.01                  {b}
      vdsat                 0.30                 0.30                 0.30
"""


@pytest.mark.parametrize("a, b, worst", [(0.42, 0.37, 0.07), (0.37, 0.42, 0.07)])
def test_headroom_takes_the_worst_otas_device_in_both_orders(a, b, worst):
    """The open-loop copy's device (m.xol1...) in triode is not the closed filter's."""
    assert jbmeas.headroom(TABLE.format(a=a, b=b)) == pytest.approx(worst)


def test_headroom_reads_a_reversed_extracted_device_by_magnitude():
    # an extracted transistor with drain and source the other way round reads a negative Vds
    assert jbmeas.headroom(TABLE.format(a=-0.5, b=0.45)) == pytest.approx(0.15)


def test_headroom_leaves_out_the_named_dummies():
    assert jbmeas.headroom(TABLE.format(a=0.5, b=0.0), skip={"m.xcore.xota2.xcmfb.x"}) == pytest.approx(0.2)


def test_headroom_fails_on_a_garbled_or_missing_table():
    with pytest.raises(jbmeas.MeasureError, match="unreadable"):
        jbmeas.headroom(TABLE.format(a="x", b=0.4))
    with pytest.raises(jbmeas.MeasureError, match="values for"):
        jbmeas.headroom(TABLE.format(a=0.4, b=""))
    with pytest.raises(jbmeas.MeasureError, match="no Vds"):
        jbmeas.headroom("no table here")


def test_a_transient_operating_point_fails():
    jbmeas.require_true_operating_point("Note: Starting dynamic gmin stepping\nop finished", "run.log")
    with pytest.raises(jbmeas.MeasureError, match="transient fallback"):
        jbmeas.require_true_operating_point("Warning: source stepping failed\nNote: Transient op started\n", "run.log")


# the model's records

def test_sampled_response_of_a_one_pole_filter():
    # y[n] = (1 - a) x[n] + a y[n-1], so H = (1 - a) / (1 - a z^-1)
    a, rate = 0.9, 1e9
    impulse = (1 - a) * a ** np.arange(2000)
    frequency = np.array([1e6, 1e7, 1e8])
    expected = (1 - a) / (1 - a * np.exp(-2j * np.pi * frequency / rate))
    assert np.allclose(jbmeas.sampled_response(impulse, rate, frequency), expected, rtol=1e-9)


def test_sampled_response_rejects_a_short_record_and_nyquist():
    with pytest.raises(jbmeas.MeasureError, match="died away"):
        jbmeas.sampled_response(0.9 ** np.arange(20), 1e9, [1e6])
    with pytest.raises(jbmeas.MeasureError, match="half the sample rate"):
        jbmeas.sampled_response(0.5 ** np.arange(200), 1e9, [5e8])


def test_two_tone_products_of_a_cubic():
    # y = x - k x^3 with two tones of A: each product 3/4 k A^3, each tone A (1 - 9/4 k A^2)
    rate, samples, amplitude, k = 1e9, 100000, 0.2, 0.05
    time = np.arange(samples) / rate
    x = amplitude * (np.sin(2 * np.pi * 1e6 * time) + np.sin(2 * np.pi * 1.1e6 * time))
    tones, products, (frequency, spectrum) = jbmeas.two_tone(x - k * x ** 3, rate, 1e6, 1.1e6)
    assert np.allclose(tones, amplitude * (1 - 9 / 4 * k * amplitude ** 2), rtol=1e-6)
    assert np.allclose(products, 3 / 4 * k * amplitude ** 3, rtol=1e-6)
    assert frequency[1] == pytest.approx(rate / samples)


def test_two_tone_rejects_tones_off_the_bins():
    with pytest.raises(jbmeas.MeasureError, match="not a bin"):
        jbmeas.two_tone(np.zeros(1000), 1e9, 1.5e6, 1.7e6)
    with pytest.raises(jbmeas.MeasureError, match="not finite"):
        jbmeas.two_tone(np.full(1000, np.nan), 1e9, 1e6, 2e6)


def test_odd_transfer_of_a_tanh():
    # 2 tanh(100 e): a1 = 200, a3 = -2 100^3 / 3, saturating at 2
    drive = np.linspace(-0.04, 0.04, 4001)
    a1, a3, swing = jbmeas.odd_transfer(drive, 2 * np.tanh(100 * drive), 0.2)
    assert a1 == pytest.approx(200, rel=2e-3)
    assert a3 == pytest.approx(-2e6 / 3, rel=2e-2)
    assert swing == pytest.approx(2 * np.tanh(4), rel=1e-6)
    # the smaller extreme counts, in either order
    _, _, low = jbmeas.odd_transfer(drive, np.where(drive > 0, 1.5, 2) * np.tanh(100 * drive), 0.2)
    assert low == pytest.approx(1.5 * np.tanh(4), rel=1e-6)
    _, _, low = jbmeas.odd_transfer(drive, np.where(drive > 0, 2, 1.5) * np.tanh(100 * drive), 0.2)
    assert low == pytest.approx(1.5 * np.tanh(4), rel=1e-6)


def test_odd_transfer_needs_both_sides_of_the_span():
    drive = np.linspace(-0.01, 0.01, 101)
    with pytest.raises(jbmeas.MeasureError, match="both sides"):
        jbmeas.odd_transfer(drive, 10 * drive, 0.4)


def test_printed_takes_exactly_one_value():
    assert jbmeas.printed("a = 1\nnoise_uvrms = 139.5\n", "noise_uvrms") == 139.5
    with pytest.raises(jbmeas.MeasureError, match="printed 0 values"):
        jbmeas.printed("noise = 1\n", "noise_uvrms")
    with pytest.raises(jbmeas.MeasureError, match="printed 2 values"):
        jbmeas.printed("noise_uvrms = 1\nnoise_uvrms = 2\n", "noise_uvrms")


# noise budget

@pytest.mark.parametrize("ra, rb", [(1e3, 3e3), (3e3, 1e3)])
def test_noise_budget_of_two_unequal_resistors_in_both_orders(tmp_path, ra, rb):
    ngspice("noise_budget.sp", tmp_path, ra=ra, rb=rb)
    total, generators = jbmeas.noise_totals((tmp_path / "noise-totals.txt").read_text())
    assert total == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-12), rel=0.01)
    shares = jbmeas.noise_budget(total, generators, lambda name: name)
    assert shares == pytest.approx({"ra": 100 * rb / (ra + rb), "rb": 100 * ra / (ra + rb)}, abs=0.01)


def test_noise_budget_fails_on_a_garbled_or_incomplete_log(tmp_path):
    ngspice("noise_budget.sp", tmp_path)
    text = (tmp_path / "noise-totals.txt").read_text()
    assert "onoise_total_ra = " in text and "onoise_total = " in text
    garbled = re.sub(r"(?m)^(onoise_total_ra = )\S+", r"\g<1>4.4e-05x", text)
    with pytest.raises(jbmeas.MeasureError, match="unreadable"):
        jbmeas.noise_totals(garbled)
    without = re.sub(r"(?m)^onoise_total_rb = .*\n", "", text)
    with pytest.raises(jbmeas.MeasureError, match="add up"):
        jbmeas.noise_totals(without)
    with pytest.raises(jbmeas.MeasureError, match="no integrated"):
        jbmeas.noise_totals(re.sub(r"(?m)^onoise_total = .*\n", "", text))
    with pytest.raises(jbmeas.MeasureError, match="points-per-summary"):
        jbmeas.noise_totals("onoise_total = 6.4e-05\n")


SCHEMATIC_NETLISTS = [ROOT / "build" / "cells" / f"{cell}.spice" for cell in ("jb_ota", "jb_cmfb", "jb_bias", "jb_capbank", "jb_modesw")]
LEVELS = [ROOT / "cells" / f"{cell}.spice" for cell in ("jb_otacm", "jb_filter", "jb_core", "jb_ttnet")]


def test_noise_groups_of_the_schematic():
    group = jbmeas.filter_noise_group(SCHEMATIC_NETLISTS + LEVELS, {"xdut": "jb_filter"})
    expected = {"xdut.xcore.xota1.xota.xm1a": "ota1_pair", "xdut.xcore.xota2.xota.xm1b": "ota2_pair",
                "xdut.xcore.xota1.xota.xml1b": "ota1_load", "xdut.xcore.xota2.xota.xml1a": "ota2_load",
                "xdut.xcore.xota1.xota.xm3a": "ota1_rest", "xdut.xcore.xota2.xcmfb.xrsa.x0.rbody": "ota2_rest",
                "xdut.xcore.xnet.xrinp.x0.rbody": "r_in", "xdut.xcore.xnet.xrqn.x0.rhead": "r_q",
                "xdut.xcore.xnet.xr2p.x0.rbody": "r2", "xdut.xcore.xnet.xr3n.x0.rbody": "r3",
                "xdut.xcore.xnet.xc1ap.xmn3": "switches", "xdut.xcore.xnet.xs2n.xmn1": "switches",
                "rsp": "source"}
    assert {name: group(name) for name in expected} == expected
    with pytest.raises(jbmeas.MeasureError, match="no instance"):
        group("xdut.xcore.xota1.xota.xm9")
    with pytest.raises(jbmeas.MeasureError, match="no instance of the deck"):
        group("xfixture.r1")


def test_noise_groups_of_the_extracted_block_follow_the_nets():
    """The drawn block's devices have numbers for names: the first pair and the loads are found by
    their nets, in both halves."""
    extracted = ROOT / "build" / "extracted" / "jb_otacm.spice"
    assert extracted.is_file(), "build/extracted/jb_otacm.spice is missing: run make layout"
    group = jbmeas.filter_noise_group([extracted] + SCHEMATIC_NETLISTS + LEVELS, {"xdut": "jb_filter"})
    found = {}
    for line in extracted.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sky130_fd_pr__") and "fet" in words[5]:
            found.setdefault(group(f"xdut.xcore.xota2.{words[0].lower()}"), set()).add(tuple(words[1:4]))
    assert {net for device in found["ota2_pair"] for net in device} >= {"inp", "inn", "xota_x1a", "xota_x1b", "xota_t1"}
    assert all(gate in ("inp", "inn") for _, gate, _ in found["ota2_pair"])
    assert all(gate == "xota_xm" for _, gate, _ in found["ota2_load"])
    assert len(found["ota2_pair"]) > 2 and len(found["ota2_load"]) > 2 and "ota2_rest" in found
