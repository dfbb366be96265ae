# ------------------------------------------------------------------
# test_jbtune.py  The tune bench's readings on known waves
# ------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import jbmeas  # noqa: E402
import jbtune  # noqa: E402


def cutoffs(step=0.96):
    """A trim sweep whose cutoff falls by a constant ratio a code, 27 MHz at code 0."""
    return {code: 27e6 * step ** code for code in range(16)}


def test_code_error_equal_codes_is_none():
    sweep = cutoffs()
    best = jbmeas.best_code(sweep, 20e6)
    assert jbtune.code_error(sweep, best, best, 20e6) == 0


def test_code_error_neighbour_only_near_a_tie():
    target = 20e6
    # codes 5 and 6 straddle the target: 5 lies 0.2% further from it than 6
    sweep = {5: target * math.exp(0.021), 6: target * math.exp(-0.019)}
    assert jbtune.code_error(sweep, 5, 6, target) == 0
    # 0.6% further: an error
    sweep = {5: target * math.exp(0.023), 6: target * math.exp(-0.017)}
    assert jbtune.code_error(sweep, 5, 6, target) == 1


def test_code_error_two_codes_away_is_an_error():
    sweep = cutoffs()
    best = jbmeas.best_code(sweep, 20e6)
    assert jbtune.code_error(sweep, best + 2, best, 20e6) == 1


def test_changes_group_the_pins_of_one_step():
    # three pins switch within 1 ns of each other, then one pin 100 ns later
    assert jbtune.changes([100e-9, 100.4e-9, 101e-9, 200e-9]) == 2
    assert jbtune.changes([]) == 0


def waves(time, **given):
    base = {name: np.zeros_like(time) for name in jbtune.TUNE_WAVES}
    base["vdd"] = np.full_like(time, 1.8)
    base.update(given)
    return base


def test_calibrations_read_the_code_at_done_and_its_changes():
    time = np.linspace(0, 1e-6, 10001)
    step = lambda at: 1.8 * (time > at)  # noqa: E731
    done = 1.8 * ((time > 400e-9) & (time < 700e-9)) + step(900e-9)
    # code 8 from reset, then 6 (0110) at the first done, 7 at the second
    trim0 = step(900e-9)
    trim1 = step(400e-9)
    trim2 = step(400e-9)
    trim3 = 1.8 - step(400e-9)
    given = waves(time, done=done, trim0=trim0, trim1=trim1, trim2=trim2, trim3=trim3)
    found = jbtune.calibrations(time, given, 1.8, [150e-9, 650e-9])
    assert [(code, count) for _, _, code, count in found] == [(6, 1), (7, 1)]
    assert found[0][1] == pytest.approx(400e-9, abs=1e-9)


def test_a_request_with_no_done_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(jbmeas.MeasureError):
        jbtune.calibrations(time, waves(time), 1.8, [100e-9])


def test_forward_bias_below_vss_and_above_vdd():
    time = np.linspace(0, 1e-6, 1001)
    vc = np.where((time > 300e-9) & (time < 310e-9), -0.12, 0.5)
    b2 = np.where((time > 500e-9) & (time < 510e-9), 1.95, 0.5)
    given = waves(time, vc=vc, b0=np.full_like(time, 0.5), b1=np.full_like(time, 0.5), b2=b2, b3=np.full_like(time, 0.5),
                  vtop=np.full_like(time, 1.8))
    assert jbtune.forward_bias(time, given, 0, 1e-6) == pytest.approx(0.15, abs=1e-9)
    assert jbtune.forward_bias(time, given, 0, 400e-9) == pytest.approx(0.12, abs=1e-9)


def strobed(time, gate_delay=0.2e-9, gate=True):
    """Four SAR steps 50 ns apart: the strobe's midpoint at 100, 150, 200 and 250 ns, the switches'
    gate g 0.2 ns later; gp - gn climbs 20 mV/ns through each step's margin (5, -3, 2, -1 mV at g)
    and the decisions keep, clear, keep, clear."""
    strobes = [100e-9, 150e-9, 200e-9, 250e-9]
    margins = [5e-3, -3e-3, 2e-3, -1e-3]
    kept = [True, False, True, False]
    stb, g, gp, cmp = (np.zeros_like(time) for _ in range(4))
    for at, margin, keep in zip(strobes, margins, kept):
        stb += 1.8 * ((time > at) & (time < at + 12.5e-9))
        if gate:
            g += 1.8 * ((time > at + gate_delay) & (time < at + 10e-9))
        window = (time > at - 1e-9) & (time < at + 2e-9)
        gp[window] = margin + 20e-3 / 1e-9 * (time[window] - (at + gate_delay))
        cmp += 1.8 * keep * ((time > at + 5e-9) & (time < at + 40e-9))
    return waves(time, stb=stb, g=g, gp=gp, cmp=cmp)


def test_strobe_margins_read_at_the_switch_gate():
    time = np.linspace(50e-9, 300e-9, 250001)
    steps, kept = jbtune.strobe_margins(time, strobed(time), 1.8, 60e-9, 290e-9)
    assert [trial for trial, _ in steps] == [8, 12, 10, 11]
    assert kept == 10
    # at the strobe's own midpoint the margins would read 4 mV lower
    assert [margin for _, margin in steps] == pytest.approx([5e-3, -3e-3, 2e-3, -1e-3], abs=0.05e-3)


def test_strobe_margins_without_the_switch_gate_fail():
    time = np.linspace(50e-9, 300e-9, 25001)
    with pytest.raises(jbmeas.MeasureError):
        jbtune.strobe_margins(time, strobed(time, gate=False), 1.8, 60e-9, 290e-9)
