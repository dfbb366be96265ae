# ------------------------------------------------------------------
# jbsearch.py  Trim search, noise and distortion benches
# ------------------------------------------------------------------
"""Command benches of jacbiquad: `python3 benches/jbsearch.py ota|trim|noise|hd3`.

Each runs the plain decks of benches/ (ota.sp, openloop.sp, trim.sp, noise.sp, hd3.sp) in
$SIGNOFF_DIR, with the models of $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST, and prints
figures. The trim search sweeps every code in one ngspice process (`alter` on the pin sources),
so a mismatch sample keeps its draw across the codes.

Newton's method alone does not find the whole filter's operating point at every corner,
and ngspice's transient fallback leaves .noise without its MOS noise. So a deck without a
transient first runs alone to its operating point, and runs again from there (.nodeset).
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import jbmeas  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET_HZ = {1: 20e6, 0: 10e6}
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open", re.M)


def environment(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise jbmeas.MeasureError(f"SIGNOFF_{name.upper()} is not set: run this through signoff")
    return value


def deck(name, **parameters):
    """The bench deck benches/NAME.sp with the corner's models and cells, its includes made absolute,
    and the given parameters set after its own (the last .param of a name wins)."""
    path = ROOT / "benches" / f"{name}.sp"
    if not path.exists():
        raise jbmeas.MeasureError(f"{path} is missing")
    title, body = path.read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include (\S+)", lambda match: f'.include "{(path.parent / match[1]).resolve()}"', body)
    given = "".join(f".param {key}={value}\n" for key, value in parameters.items())
    if given and "\n.control" not in body:
        raise jbmeas.MeasureError(f"{path} has no .control block")
    body = body.replace("\n.control", "\n" + given + ".control", 1)
    head = [title, f'.include "{environment("header")}"', f'.include "{environment("netlist")}"']
    return "\n".join(head) + "\n" + body


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        raise jbmeas.MeasureError(f"ngspice failed on {path}: {found[0].strip() if found else f'exit {done.returncode}'}")
    return log


# what the power-up start watches for motion at its end: each deck's differential outputs
WATCH = {"ota": (("outp", "outn"), ("o1p", "o1n")), "openloop": (("olx1p", "olx1n"), ("olx2p", "olx2n"))}
POWER_UP = ("4u", "3u")
SETTLED_V = 1e-3


def simulate(folder, name, text, first_op=None):
    """Run a deck; one with no transient (or with first_op) starts from the operating point that a
    first run found.

    Where Newton's method, gmin and source stepping all fail (a few mismatch samples; the openloop
    deck at some corners of the specification's ranges), the first run is
    tried again with a 10 GOhm shunt on every node (the real deck's own op then starts from that point
    with the configuration's shunt), then powers the circuit up instead, and last tries 50 source
    steps and 1000 Newton iterations, which cost the most when they fail. The power-up is a
    transient from 0 V with the fixture's supply ramp, whose last time point is the start for the
    real deck's own operating point. That transient sets powerup=1 (the openloop deck then closes
    its copies' DC loops fast), settled=0 (every source ramps, whatever the deck holds) and, in a
    deck with a tone, amplitude=0. None of them changes the real deck, which starts from what the
    attempt found. A circuit whose outputs still move over the transient's last microsecond oscillates and has no operating point to give: the
    attempt fails then, rather than hand on a point of the oscillation."""
    if first_op is None:
        first_op = not re.search(r"(?im)^\s*\.?tran\b", text)
    if first_op:
        control = re.compile(r"(?ims)^\.control\b.*?^\.endc\b")
        if not control.search(text):
            raise jbmeas.MeasureError(f"the deck {name} has no .control block")
        start = folder / f"{name}-op.ic"
        failures = []
        pairs = WATCH.get(name, (("outp", "outn"),))
        stop, since = POWER_UP
        # the operating point is the quiet circuit's: a deck's tone is off while it powers up
        quiet = ".param amplitude=0\n" if re.search(r"(?m)^\.param\b.*\bamplitude=", text) else ""
        watch = "".join(f"\nlet power_up_out{index} = v({a}) - v({b})"
                        f"\nmeas tran power_up_swing{index} pp power_up_out{index} from={since} to={stop}"
                        f"\nprint power_up_swing{index}" for index, (a, b) in enumerate(pairs))
        attempts = (("op", "op", ""), ("op-shunt", "op", ".option rshunt=1e10\n"),
                    ("power-up", f"tran 20n {stop} uic{watch}", ".param powerup=1\n.param settled=0\n" + quiet),
                    ("op-steps", "op", ".option srcsteps=50 itl1=1000\n"))
        for how, analysis, before in attempts:
            start.unlink(missing_ok=True)
            try:
                if analysis != "op":
                    for pair in pairs:
                        if not all(re.search(rf"\b{node}\b", text) for node in pair):
                            raise jbmeas.MeasureError(f"the deck has no nodes {' and '.join(pair)} to watch")
                deck = control.sub(f".control\n{analysis}\nwrnodev {name}-op.ic\n.endc", text, count=1)
                deck = control.sub(lambda match: before + match[0], deck, count=1)
                log = run(folder, f"{name}-{how}", deck)
                if analysis == "op":
                    jbmeas.require_true_operating_point(log, folder / f"{name}-{how}.sp")
                else:
                    swing = max(jbmeas.printed(log, f"power_up_swing{index}") for index in range(len(pairs)))
                    if swing > SETTLED_V:
                        raise jbmeas.MeasureError(f"the outputs still swing {1000 * swing:.4g} mV peak to peak from {since} "
                                                  f"to {stop} of the power-up: the circuit oscillates")
            except jbmeas.MeasureError as error:
                failures.append(f"{how}: {error}")
                continue
            if not start.exists() or re.search(r"(?i)\bnan\b", start.read_text()):
                failures.append(f"{how}: no finite node voltages in {start.name}")
                continue
            break
        else:
            raise jbmeas.MeasureError(f"no operating point for {name}: " + "; ".join(failures))
        for failure in failures:
            print(f"note: {name}: an operating-point attempt failed ({failure}); started from the next one", file=sys.stderr)
        nodes = [line.replace(".ic ", ".nodeset ", 1) for line in start.read_text().splitlines() if line.startswith(".ic ")]
        (folder / f"{name}-op.nodeset").write_text("\n".join(nodes) + "\n")
        text = control.sub(lambda match: f".include {name}-op.nodeset\n" + match[0], text, count=1)
    log = run(folder, name, text)
    jbmeas.require_true_operating_point(log, folder / f"{name}.sp")
    return log


# ------------------------------------------------------------------
# OTA: open loop, loop gains and operating point
# ------------------------------------------------------------------

def ota_netlists():
    """The netlists whose subcircuits hold the OTAs: signoff's (the extracted block, or with
    --schematic the leaves), then the hand-written level of the schematic."""
    return [environment("netlist"), ROOT / "cells" / "jb_otacm.spice"]


def ota(folder):
    """A mismatch sample (SIGNOFF_SEED set) is judged on its loops, output CM and offset alone,
    so it runs ota.sp only; a corner's own run adds the trim search and the open-loop deck."""
    wide = int(float(environment("wide", "1")))
    sample = environment("seed", "") != ""
    # at the operating point, each OTA's feedforward well bias (source t3 over well nw) and the
    # least Vds - Vdsat of its error amplifier's output devices (drain or source on cmc)
    otas = ("xcore.xota1", "xcore.xota2")
    paths = ota_netlists()
    cmfb = [jbmeas.ota_devices(paths, (prefix,), channel_on="cmc") for prefix in otas]
    lines = []
    for index, (prefix, devices) in enumerate(zip(otas, cmfb), 1):
        source, well = (jbmeas.ota_node(paths, prefix, net) for net in ("xota.t3", "xota.nw"))
        lines.append(f"let ota{index}_well_forward_mv = (v({source}) - v({well})) * 1000")
        lines.append(f"print ota{index}_well_forward_mv")
        margins = [f"abs(@{device}[vds]) - abs(@{device}[vdsat])" for device in devices]
        lines.append(f"let ota{index}_cmfb_margin_mv = {margins[0]}")
        for margin in margins[1:]:
            lines += [f"let next = {margin}", f"if next lt ota{index}_cmfb_margin_mv",
                      f"let ota{index}_cmfb_margin_mv = next", "end"]
        lines.append(f"let ota{index}_cmfb_margin_mv = ota{index}_cmfb_margin_mv * 1000")
        lines.append(f"print ota{index}_cmfb_margin_mv")
    text = deck("ota", wide=wide)
    if "\nshow m : vds vdsat\n" not in text:
        raise jbmeas.MeasureError("ota.sp has no `show m : vds vdsat` line to follow")
    text = text.replace("\nshow m : vds vdsat\n", "\nshow m : vds vdsat\n" + "\n".join(lines) + "\n", 1)
    log = simulate(folder, "ota", text)
    for name in ("well_forward_mv", "cmfb_margin_mv"):
        for index in (1, 2):
            value = jbmeas.printed(log, f"ota{index}_{name}")
            print(f"ota{index}_{name} = {value:.6g}")
            print(f"{name} = {value:.6g}")
    for name in ("vocm_err_mv", "offset_mv"):
        values = re.findall(rf"(?m)^{name} = (\S+)", log)
        if not values:
            raise jbmeas.MeasureError(f"the ota run printed no {name}")
        for value in values:
            print(f"{name} = {float(value):.6g}")
    if not sample:
        cutoffs, _, _ = search(folder, wide)
        trimmed = jbmeas.best_code(cutoffs, TARGET_HZ[wide])
        simulate(folder, "openloop", deck("openloop", wide=wide, trimmed=trimmed))
        print(f"code = {trimmed}")
    # the drawn block's dummies (drain on source) have no headroom to hold: leave them out
    dummies = jbmeas.ota_devices(ota_netlists(), ("xcore.xota1", "xcore.xota2"), dummies=True)
    skip = frozenset(device[:21] for device in dummies)
    for name, tag, value in jbmeas.ota_figures(folder, "ota.log", skip, open_loop=not sample):
        if tag:
            print(f"{tag}{name} = {value:.6g}")
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------

def search(folder, wide):
    """{code: cutoff in Hz} and {code: gain at 1 MHz} over every code in one run of trim.sp, and its log."""
    name = f"trim{wide}"
    log = simulate(folder, name, deck("trim", wide=wide))
    cutoffs, gains = {}, {}
    for code in range(16):
        # each mode keeps its own responses
        kept = folder / f"search{wide}-{code}.txt"
        (folder / f"search-{code}.txt").replace(kept)
        frequency, (response,) = jbmeas.read_complex(kept, 1)
        cutoffs[code] = jbmeas.cutoff(frequency, response)
        gains[code] = abs(np.interp(np.log(1e6), np.log(frequency), np.abs(response)))
    return cutoffs, gains, log


def chosen_code(folder, wide):
    """The code that a trim parameter of 0..15 names, else the best code of the search; and the gains."""
    cutoffs, gains, _ = search(folder, wide)
    trim = int(float(environment("trim", "-1")))
    if trim > 15:
        raise jbmeas.MeasureError(f"trim = {trim} is no code (0..15, or -1 to search)")
    return (trim if trim >= 0 else jbmeas.best_code(cutoffs, TARGET_HZ[wide])), gains


def switch_resistances(log, wide):
    """The on-resistances that trim.sp printed: four bits of two banks, and in narrow mode the two
    mode switches."""
    values = re.findall(r"(?m)^(ron_\w+_ohm) = (\S+)", log)
    expected = 8 + 2 * (wide == 0)
    if len(values) != expected:
        raise jbmeas.MeasureError(f"the trim run printed {len(values)} of {expected} switch on-resistances")
    return [(name, float(value)) for name, value in values]


def trim(folder):
    for wide, mode in ((1, "wide"), (0, "narrow")):
        cutoffs, _, log = search(folder, wide)
        for name, value in switch_resistances(log, wide):
            print(f"{name} = {value:.5g}")
        code = jbmeas.best_code(cutoffs, TARGET_HZ[wide])
        for each in sorted(cutoffs):
            print(f"fc_{mode}_code{each}_mhz = {cutoffs[each] / 1e6:.6g}")
        print(f"code_{mode} = {code}")
        print(f"fc_{mode}_mhz = {cutoffs[code] / 1e6:.6g}")
        if code in (0, 15):
            print(f"warning: the best {mode} code is {code}, at the end of the trim window")
        print(f"code_{mode}_at_end = {int(code in (0, 15))}")


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def noise(folder):
    wide = int(float(environment("wide", "1")))
    code, _ = chosen_code(folder, wide)
    log = simulate(folder, "noise", deck("noise", wide=wide, trim=code))
    value = jbmeas.printed(log, "noise_uvrms")
    totals = folder / "noise-totals.txt"
    if not totals.exists():
        raise jbmeas.MeasureError(f"the noise run wrote no {totals.name}")
    total, generators = jbmeas.noise_totals(totals.read_text())
    if abs(total * 1e6 / value - 1) > 1e-6:
        raise jbmeas.MeasureError(f"{totals.name} holds {total * 1e6:.6g} uVrms, the run printed {value:.6g}")
    paths = ota_netlists() + [ROOT / "cells" / name for name in ("jb_filter.spice", "jb_core.spice", "jb_ttnet.spice")]
    shares = jbmeas.noise_budget(total, generators, jbmeas.filter_noise_group(paths, {"xdut": "jb_filter"}))
    print(f"code = {code}")
    print(f"noise_uvrms = {value:.6g}")
    for group in sorted(shares, key=shares.get, reverse=True):
        print(f"noise_share_{group}_pct = {shares[group]:.3f}")


# ------------------------------------------------------------------
# Third harmonic and headroom
# ------------------------------------------------------------------

def hd3(folder, output_vppd=0.8):
    wide = int(float(environment("wide", "1")))
    code, gains = chosen_code(folder, wide)
    amplitude = output_vppd / 2 / gains[code]
    devices = jbmeas.ota_devices(ota_netlists(), ("xdut.xcore.xota1", "xdut.xcore.xota2"))
    saves = "".join(f".save @{device}[vds] @{device}[vdsat]\n" for device in devices)
    prints = "".join(f"let headroom_{index} = vecmin(abs(@{device}[vds]) - abs(@{device}[vdsat]))\nprint headroom_{index}\n"
                     for index, device in enumerate(devices))
    text = deck("hd3", wide=wide, trim=code, amplitude=f"{amplitude:.6g}")
    text = text.replace("\n.tran", "\n" + saves + ".tran", 1).replace("\n.endc", "\n" + prints + ".endc", 1)
    log = simulate(folder, "hd3", text, first_op=True)
    time, (output,) = jbmeas.read_wave(folder / "hd3-wave.txt", 1)
    value, swing = jbmeas.hd3_figure(time, output, 1e6, time[-1] - 1e-6, time[-1])
    worst, device = jbmeas.swing_headroom(log, devices)
    print(f"code = {code}")
    print(f"out_vppd = {swing:.6g}")
    print(f"hd3_dbc = {value:.6g}")
    print(f"note: the least headroom over the period is in {device}")
    print(f"headroom_mv = {1000 * worst:.6g}")


def guarded(action, *arguments):
    """Exit status of a bench: a failed measurement prints its reason as an error, which signoff reads."""
    try:
        action(*arguments)
    except jbmeas.MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


def main(argv):
    benches = {"ota": ota, "trim": trim, "noise": noise, "hd3": hd3}
    if len(argv) != 2 or argv[1] not in benches:
        raise SystemExit("usage: jbsearch.py " + "|".join(benches))
    return guarded(lambda: benches[argv[1]](pathlib.Path(environment("dir"))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
