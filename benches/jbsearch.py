# ------------------------------------------------------------------
# jbsearch.py  Trim search, noise and distortion benches
# ------------------------------------------------------------------
"""Command benches of jacbiquad: `python3 benches/jbsearch.py ota|trim|noise|hd3`.

Each writes ngspice decks around the filter in $SIGNOFF_DIR, with the models of
$SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST, runs them, and prints figures.
The trim search sweeps every code in one ngspice process (alterparam and reset), so a
mismatch sample keeps its draw across the codes.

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


def deck(title, body, wide, trim=-1):
    return "\n".join([
        f"* {title}",
        f'.include "{environment("header")}"',
        f'.include "{environment("netlist")}"',
        f'.include "{ROOT}/cells/jb_filter.spice"',
        f'.include "{ROOT}/benches/fixture.spice"',
        f".param wide={wide} trim={trim} tramp=1u",
        "Xdut inp inn outp outn mode t0 t1 t2 t3 vdda 0 jb_filter",
        body,
        ".end",
        "",
    ])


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


def simulate(folder, name, text):
    """Run a deck; one with no transient starts from the operating point that a first run found.

    Where Newton's method, gmin and source stepping all fail (a few mismatch samples), the first
    run powers the circuit up instead: a transient from 0 V with the fixture's supply ramp, whose
    last time point is the start for the real deck's own operating point."""
    if not re.search(r"(?im)^\s*\.?tran\b", text):
        control = re.compile(r"(?ims)^\.control\b.*?^\.endc\b")
        if not control.search(text):
            raise jbmeas.MeasureError(f"the deck {name} has no .control block")
        start = folder / f"{name}-op.ic"
        failures = []
        for how, analysis in (("op", "op"), ("power-up", "tran 20n 30u uic")):
            start.unlink(missing_ok=True)
            try:
                run(folder, f"{name}-{how}", control.sub(f".control\n{analysis}\nwrnodev {name}-op.ic\n.endc", text, count=1))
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
            print(f"note: {name}: the first operating point run failed ({failure}); started from a power-up transient", file=sys.stderr)
        nodes = [line.replace(".ic ", ".nodeset ", 1) for line in start.read_text().splitlines() if line.startswith(".ic ")]
        (folder / f"{name}-op.nodeset").write_text("\n".join(nodes) + "\n")
        text = control.sub(lambda match: f".include {name}-op.nodeset\n" + match[0], text, count=1)
    log = run(folder, name, text)
    jbmeas.require_true_operating_point(log, folder / f"{name}.sp")
    return log


# ------------------------------------------------------------------
# OTA: open loop, loop gains and operating point (benches/ota.sp)
# ------------------------------------------------------------------

def ota(folder):
    text = (ROOT / "benches" / "ota.sp").read_text()
    text = re.sub(r"(?m)^\.include (\S+)", lambda match: f'.include "{(ROOT / "benches" / match[1]).resolve()}"', text)
    title, body = text.split("\n", 1)
    wide = int(float(environment("wide", "1")))
    head = [title, f'.include "{environment("header")}"', f'.include "{environment("netlist")}"']
    body = body.replace("\n.control", f"\n.param wide={wide}\n.control", 1)
    log = simulate(folder, "ota", "\n".join(head) + "\n" + body + "\n.end\n")
    for name in ("vocm_err_mv", "offset_mv"):
        values = re.findall(rf"(?m)^{name} = (\S+)", log)
        if not values:
            raise jbmeas.MeasureError(f"the ota run printed no {name}")
        for value in values:
            print(f"{name} = {float(value):.6g}")
    for name, tag, value in jbmeas.ota_figures(folder, "ota.log"):
        if tag:
            print(f"{tag}{name} = {value:.6g}")
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------

SEARCH = """
Vsig s 0 dc 0 ac 1
Ehp sigp 0 s 0 0.5
Ehn sign 0 s 0 -0.5
.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam trim = $code
  reset
  ac dec 40 100k 200meg
  let h = (v(outp) - v(outn)) / (v(sp) - v(sn))
  wrdata {prefix}-{$code}.txt h
end
.endc
"""


def search(folder, wide):
    """{code: cutoff in Hz} and {code: gain at 1 MHz} over every code, in one ngspice run."""
    prefix = f"search{wide}"
    simulate(folder, prefix, deck(f"jacbiquad trim search, wide = {wide}", SEARCH.replace("{prefix}", prefix), wide))
    cutoffs, gains = {}, {}
    for code in range(16):
        frequency, (response,) = jbmeas.read_complex(folder / f"{prefix}-{code}.txt", 1)
        cutoffs[code] = jbmeas.cutoff(frequency, response)
        gains[code] = abs(np.interp(np.log(1e6), np.log(frequency), np.abs(response)))
    return cutoffs, gains


def chosen_code(folder, wide):
    """The code that a trim parameter of 0..15 names, else the best code of the search; and the gains."""
    cutoffs, gains = search(folder, wide)
    trim = int(float(environment("trim", "-1")))
    if trim > 15:
        raise jbmeas.MeasureError(f"trim = {trim} is no code (0..15, or -1 to search)")
    return (trim if trim >= 0 else jbmeas.best_code(cutoffs, TARGET_HZ[wide])), gains


SWITCHES = {"jb_capbank": "xdut.xcore.xnet.xc1ap", "jb_modesw": "xdut.xcore.xnet.xs1p"}


def switch_devices(netlist):
    """(cell, device) of each switch: the lvt NMOS of jb_capbank and jb_modesw in the netlist."""
    found, cell = [], None
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1].lower()
        elif words[:1] == [".ends"]:
            cell = None
        elif cell in SWITCHES and words and words[0][0] in "Xx" and "nfet_01v8_lvt" in line:
            found.append((cell, words[0].lower()))
    if len(found) < 2:
        raise jbmeas.MeasureError(f"{netlist} holds no switches of jb_capbank and jb_modesw")
    return found


def switch_resistance(folder):
    """On-resistance 1/gds of each switch of one bank and of one mode switch, all closed."""
    devices = switch_devices(environment("netlist"))
    lines = ["Vsig s 0 dc 0", "Ehp sigp 0 s 0 0.5", "Ehn sign 0 s 0 -0.5", ".control", "op"]
    for cell, device in devices:
        lines.append(f"print 1 / @m.{SWITCHES[cell]}.{device}.msky130_fd_pr__nfet_01v8_lvt[gds]")
    lines.append(".endc")
    log = simulate(folder, "ron", deck("jacbiquad switch on-resistance, code 15, narrow", "\n".join(lines), 0, 15))
    values = re.findall(r"(?m)^1 / @\S+ = (\S+)", log)
    if len(values) != len(devices):
        raise jbmeas.MeasureError(f"the switch run printed {len(values)} of {len(devices)} on-resistances")
    for (cell, device), value in zip(devices, values):
        print(f"ron_{cell.removeprefix('jb_')}_{device.removeprefix('x')}_ohm = {float(value):.5g}")


def trim(folder):
    switch_resistance(folder)
    for wide, mode in ((1, "wide"), (0, "narrow")):
        cutoffs, _ = search(folder, wide)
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

# The noise analysis finds its own operating point, ignoring the one just found; with a
# 10 GOhm shunt on every node (negligible beside 3.3 kOhm) Newton's method converges there.
NOISE = """
.option rshunt=1e10
Vsig s 0 dc 0 ac 1
Ehp sigp 0 s 0 0.5
Ehn sign 0 s 0 -0.5
.control
noise v(outp, outn) vsig dec 50 1k 20meg
setplot noise1
wrdata noise-density.txt onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total * 1e6
print noise_uvrms
.endc
"""


def noise(folder):
    wide = int(float(environment("wide", "1")))
    code, _ = chosen_code(folder, wide)
    log = simulate(folder, "noise", deck(f"jacbiquad noise, wide = {wide}, code {code}", NOISE, wide, code))
    value = re.findall(r"(?m)^noise_uvrms = (\S+)", log)
    if len(value) != 1:
        raise jbmeas.MeasureError("the noise run printed no noise_uvrms")
    print(f"code = {code}")
    print(f"noise_uvrms = {float(value[0]):.6g}")


# ------------------------------------------------------------------
# Third harmonic
# ------------------------------------------------------------------

HD3 = """
Vsig s 0 dc 0 SIN(0 {amplitude} 1meg 1.5u)
Ehp sigp 0 s 0 0.5
Ehn sign 0 s 0 -0.5
.save v(outp) v(outn)
.tran 50p 4.5u 0 50p
.control
run
let output = v(outp) - v(outn)
wrdata hd3-wave.txt output
.endc
"""


def hd3(folder, output_vppd=0.8):
    wide = int(float(environment("wide", "1")))
    code, gains = chosen_code(folder, wide)
    amplitude = output_vppd / 2 / gains[code]
    simulate(folder, "hd3", deck(f"jacbiquad HD3, wide = {wide}, code {code}", HD3.replace("{amplitude}", f"{amplitude:.6g}"), wide, code))
    time, (output,) = jbmeas.read_wave(folder / "hd3-wave.txt", 1)
    value, swing = jbmeas.hd3_figure(time, output, 1e6, time[-1] - 2e-6, time[-1])
    print(f"code = {code}")
    print(f"out_vppd = {swing:.6g}")
    print(f"hd3_dbc = {value:.6g}")


def main(argv):
    benches = {"ota": ota, "trim": trim, "noise": noise, "hd3": hd3}
    if len(argv) != 2 or argv[1] not in benches:
        raise SystemExit("usage: jbsearch.py " + "|".join(benches))
    try:
        benches[argv[1]](pathlib.Path(environment("dir")))
    except jbmeas.MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
