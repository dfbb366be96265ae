# ------------------------------------------------------------------
# jbtune.py  Tune bench: the automatic RC tuning loop against the trim search
# ------------------------------------------------------------------
"""Command bench of jacbiquad's tuning loop: `python3 benches/jbtune.py` through signoff.

In $SIGNOFF_DIR it runs, with the models of $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST:
the trim search's sweep of every code in each mode (trim.sp, as the trim bench runs it), for the
search's best code and the cutoff at every code; tune.sp, the tuned filter from power-up with
auto = 1, which calibrates in wide mode; and tuneloop.sp, the loop alone on a supply of its own,
which calibrates in narrow mode and then idles with the clock running. It prints, for each mode,
the loop's code, the search's, the cutoff at the loop's code and code_error; and the trim pins'
changes a calibration, the time from rst_n's rise to done, the replica's largest junction forward
bias over the calibrations and the loop's idle current after done.
"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import jbmeas  # noqa: E402
import jbsearch  # noqa: E402

MODES = {1: "wide", 0: "narrow"}
# the neighbour of the search's code is no error where the two lie this close to a tie
TIE = 0.005
# crossings of the trim pins closer than this are one change of the code
ONE_CHANGE_S = 5e-9
# the loop's current is averaged over whole clock periods from this long after done: vth falls
# to vss with a time constant of about 45 ns, and until then the junctions on it draw their
# displacement current from vdd (0.3 to 0.9 uA at tt, jacbiquad design failures, T10)
IDLE_FROM_S = 150e-9
IDLE_PERIODS = 2
CLOCK_S = 25e-9

TUNE_WAVES = ("vdd", "rst_n", "cal", "done", "trim0", "trim1", "trim2", "trim3", "vc", "vth", "rst", "stb", "cmp",
              "b0", "b1", "b2", "b3", "vtop", "rtm", "gp", "gn", "g")
# replica nodes with an n+ junction in the substrate (on vss) and a p+ junction in an n-well on
# vdd: the switch drains and the plates they touch
N_JUNCTION = ("vc", "b0", "b1", "b2", "b3")
P_JUNCTION = ("vc", "b0", "b1", "b2", "b3", "vtop")


def level_crossings(time, value, level):
    """(time, rising) of each pass of value through level, the time by linear interpolation."""
    above = value > level
    return [(float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])), bool(above[k + 1]))
            for k in np.flatnonzero(above[:-1] != above[1:])]


def rising(time, value, level, after=0.0):
    """Times at which value rises through level, after the given time."""
    return [t for t, up in level_crossings(time, value, level) if up and t > after]


def crossings(time, value, level):
    """Times at which value crosses level, either way."""
    return [t for t, _ in level_crossings(time, value, level)]


def changes(times, gap=ONE_CHANGE_S):
    """Number of changes of a bus from the crossing times of its pins: crossings closer than gap
    are one change."""
    count, last = 0, None
    for t in sorted(times):
        if last is None or t - last > gap:
            count += 1
        last = t
    return count


def code_at(waves, time, at, level):
    """The trim code on the pins at one time."""
    return sum((np.interp(at, time, waves[f"trim{bit}"]) > level) << bit for bit in range(4))


def code_error(cutoffs, loop, best, target, tie=TIE):
    """0 when the loop's code is the search's best code, or its neighbour whose cutoff lies within
    tie of a tie with it (by the distance that the search uses, |ln(fc / target)|); else 1."""
    if loop == best:
        return 0
    if abs(loop - best) == 1:
        excess = abs(math.log(cutoffs[loop] / target)) - abs(math.log(cutoffs[best] / target))
        if excess <= tie:
            return 0
    return 1


def forward_bias(time, waves, start, stop):
    """Largest forward bias (V) of a replica junction between start and stop: n+ nodes below vss,
    p+ nodes above the supply."""
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise jbmeas.MeasureError(f"no sample of the run lies in {start:g}..{stop:g} s")
    worst = max(-np.min(waves[node][window]) for node in N_JUNCTION)
    worst = max(worst, max(np.max(waves[node][window] - waves["vdd"][window]) for node in P_JUNCTION))
    return worst


def strobe_margins(time, waves, vdd, request, done):
    """(trial code, margin) of each SAR step between request and done, the trial codes rebuilt from
    the decisions as the SAR makes them (MSB first: a kept bit stays). The margin is what the
    comparator holds when its switches' gate g crosses half the supply after the strobe: its
    sampling capacitors' difference (gp - gn), before the StrongARM's kick reaches them."""
    strobes = [t for t in rising(time, waves["stb"], vdd / 2) if request < t < done]
    if len(strobes) != 4:
        raise jbmeas.MeasureError(f"{len(strobes)} strobes between the request and done, not 4")
    gates = rising(time, waves["g"], vdd / 2)
    steps, kept = [], 0
    for bit, strobe in zip((3, 2, 1, 0), strobes):
        trial = kept | (1 << bit)
        opened = [t for t in gates if strobe - 1e-9 < t < strobe + 2e-9]
        if len(opened) != 1:
            raise jbmeas.MeasureError(f"the switches' gate rose {len(opened)} times at the strobe at {strobe * 1e9:.1f} ns")
        at = opened[0]
        margin = float(np.interp(at, time, waves["gp"]) - np.interp(at, time, waves["gn"]))
        # the decision, read half a period later, after the comparator has resolved
        if np.interp(strobe + 12.5e-9, time, waves["cmp"]) > vdd / 2:
            kept = trial
        steps.append((trial, margin))
    return steps, kept


def continuous_code(steps):
    """The code at which the comparator's held vc would meet vth: the zero of a straight line through the
    two steps nearest it with margins of opposite sign (the replica's margin falls with the code)."""
    above = [step for step in steps if step[1] > 0]
    below = [step for step in steps if step[1] <= 0]
    if not above or not below:
        return None
    (c1, m1), (c2, m2) = max(above), min(below)
    return c1 + (c2 - c1) * m1 / (m1 - m2)


def search_code(sweep, target):
    """The continuous code at which the search's cutoff meets the target (log interpolation)."""
    codes = sorted(sweep)
    logs = [math.log(sweep[code] / target) for code in codes]
    for (a, la), (b, lb) in zip(zip(codes, logs), zip(codes[1:], logs[1:])):
        if la >= 0 >= lb:
            return a + (b - a) * la / (la - lb)
    return None


def calibrations(time, waves, vdd, requests):
    """For each request time: (request, done time, code at done, trim changes from the request to
    the next request or the end). A request with no done after it fails."""
    level = vdd / 2
    dones = rising(time, waves["done"], level)
    trim_times = [t for bit in range(4) for t in crossings(time, waves[f"trim{bit}"], level)]
    found = []
    for index, request in enumerate(requests):
        end = requests[index + 1] if index + 1 < len(requests) else time[-1]
        done = [t for t in dones if request < t < end]
        if not done:
            raise jbmeas.MeasureError(f"no done after the request at {request * 1e9:.1f} ns")
        code = code_at(waves, time, done[0] + 5e-9, level)
        found.append((request, done[0], code, changes([t for t in trim_times if request < t < end])))
    return found


LOOP_WAVES = ("vdd", "rst_n", "done", "trim0", "trim1", "trim2", "trim3", "vc", "vth", "stb", "cmp",
              "b0", "b1", "b2", "b3", "vtop", "gp", "gn", "current", "g")


def report(mode, wide, sweep, request, done, code, count, steps):
    """The figures of one calibration against the search's sweep in that mode. The loop keeps the
    largest code whose replica reaches vth, so its code is the continuous code where the held vc meets vth
    less half a code, rounded: x_loop is that, against the search's x_search."""
    target = jbsearch.TARGET_HZ[wide]
    for index, (trial, margin) in enumerate(steps):
        print(f"step{index}_{mode}_trial = {trial}")
        print(f"step{index}_{mode}_margin_mv = {1000 * margin:.6g}")
    where = continuous_code(steps)
    if where is not None:
        print(f"x_loop_{mode} = {where - 0.5:.4g}")
    where = search_code(sweep, target)
    if where is not None:
        print(f"x_search_{mode} = {where:.4g}")
    best = jbmeas.best_code(sweep, target)
    error = code_error(sweep, code, best, target)
    print(f"code_loop_{mode} = {code}")
    print(f"code_search_{mode} = {best}")
    print(f"fc_loop_{mode}_mhz = {sweep[code] / 1e6:.6g}")
    print(f"fc_search_{mode}_mhz = {sweep[best] / 1e6:.6g}")
    print(f"code_error_{mode} = {error}")
    print(f"code_error = {error}")
    print(f"fc_loop_err_pct = {100 * (sweep[code] / target - 1):.6g}")
    print(f"done_{mode}_ns = {(done - request) * 1e9:.6g}")
    print(f"trim_changes_{mode} = {count}")


def calibration(folder, name, names, wide, sweep, vdd):
    """Run deck name (one calibration from reset in the mode wide), check it and print its figures;
    return (time, waves, request, done, trim changes)."""
    jbsearch.run(folder, name, jbsearch.deck(name, wide=wide))
    time, values = jbmeas.read_wave(folder / f"{name}_wave.txt", len(names))
    waves = dict(zip(names, values))
    reset = rising(time, waves["rst_n"], vdd / 2)
    if len(reset) != 1:
        raise jbmeas.MeasureError(f"rst_n rose {len(reset)} times in the {name} run")
    ((request, done, code, count),) = calibrations(time, waves, vdd, reset)
    steps, kept = strobe_margins(time, waves, vdd, request, done)
    if kept != code:
        raise jbmeas.MeasureError(f"the decisions at the strobes give code {kept}, the trim pins {code}")
    report(MODES[wide], wide, sweep, request, done, code, count, steps)
    return time, waves, request, done, count


def tune(folder):
    vdd = float(jbsearch.environment("vdd"))
    sweeps = {wide: jbsearch.search(folder, wide)[0] for wide in MODES}

    # the tuned filter from power-up, calibrating in wide mode (its forward bias to the run's end)
    time, waves, request, done, wide_count = calibration(folder, "tune", TUNE_WAVES, 1, sweeps[1], vdd)
    wide_done = done - request
    forward = [forward_bias(time, waves, request, time[-1])]

    # the loop alone, calibrating in narrow mode, then idle with the clock running
    time, waves, request, done, count = calibration(folder, "tuneloop", LOOP_WAVES, 0, sweeps[0], vdd)
    forward.append(forward_bias(time, waves, request, done))
    changes_seen, done_seen = [wide_count, count], [wide_done, done - request]

    print(f"trim_changes = {max(changes_seen)}")
    print(f"done_ns = {max(done_seen) * 1e9:.6g}")
    print(f"forward_mv = {1000 * max(forward):.6g}")
    start = done + IDLE_FROM_S
    stop = start + IDLE_PERIODS * CLOCK_S
    if stop > time[-1]:
        raise jbmeas.MeasureError(f"the idle window ends at {stop * 1e9:.0f} ns, after the run")
    grid = np.linspace(start, stop, 20001)
    idle = np.trapezoid(np.interp(grid, time, waves["current"]), grid) / (stop - start)
    print(f"idle_ua = {idle * 1e6:.6g}")


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: jbtune.py")
    return jbsearch.guarded(lambda: tune(pathlib.Path(jbsearch.environment("dir"))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
