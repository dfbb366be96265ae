# ------------------------------------------------------------------
# jbmodel.py  Model bench: block runs, model runs, comparison
# ------------------------------------------------------------------
"""Model bench of jacbiquad: `python3 benches/jbmodel.py` through signoff.

The model's parameters come from this corner's block runs, in $SIGNOFF_DIR: the network's
resistors, each bank's capacitance per bit and each virtual-ground node's own capacitance
(network.sp); each OTA's gain into its load at the corner's code, fitted by a second-order
roll-off at the mode's cutoff, and its input admittance (openloop.sp); the output OTA's swing
and cubic term (otaswing.sp). The model then runs in Icarus Verilog and in Verilator: an impulse
response gives its cutoff, compared with the transistor filter's at the same code (trim.sp), and
a two-tone record of 1.2 ms gives its IM3. `jbmodel.py table FOLDER` prints the comparison of
the runs in FOLDER.
"""

import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import jbmeas  # noqa: E402
import jbsearch  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "jb_filter_rnm.sv", ROOT / "model" / "jb_filter_tb.sv"]
MODES = ((1, "wide"), (0, "narrow"))
SIMULATORS = ("icarus", "verilator")

SAMPLE_HZ = 1e9
IMPULSE_SAMPLES = 20000
IMPULSE_V = 1e-3
# 1.2 ms holds 12,000 periods of the 10 MHz cutoff and whole periods of both tones
TONES_HZ = (1.0e6, 1.1e6)
TONE_PEAK_V = 0.2
RECORD_SAMPLES = 1_200_000
SETTLE_S = 10e-6
SPECTRUM_TOP_HZ = 10e6
# the OTA's cubic is fitted over the filter's 0.8 Vppd swing
FIT_SPAN_V = 0.4


# ------------------------------------------------------------------
# block runs
# ------------------------------------------------------------------

def network(folder, wide):
    """Resistors (Ohm), each bank's fixed part and bits (F), and each virtual-ground node's
    capacitance to AC ground at the middle code (F), at one mode."""
    log = jbsearch.simulate(folder, f"network{wide}", jbsearch.deck("network", wide=wide))
    values = {name: jbmeas.printed(log, f"{name}_ohm") for name in ("r_in", "r_2", "r_3")}
    values["r_q"] = jbmeas.printed(log, "r_q_ohm_code0")
    for bank in ("c1", "c2"):
        fixed = jbmeas.printed(log, f"{bank}_f_code0")
        values[f"{bank}_fixed"] = fixed
        bits = [jbmeas.printed(log, f"{bank}_f_code{1 << bit}") - fixed for bit in range(4)]
        for bit, value in enumerate(bits):
            values[f"{bank}_bit{bit}"] = value
        every = jbmeas.printed(log, f"{bank}_f_code15")
        if abs(fixed + sum(bits) - every) > 0.01 * every:
            raise jbmeas.MeasureError(f"{bank} at code 15 is {every:.4g} F, not the sum of its parts, {fixed + sum(bits):.4g} F")
        # the node's own capacitance is what its total holds beyond the bank
        values[f"cvg{bank[1]}"] = jbmeas.printed(log, f"cvg{bank[1]}_f_code8") - jbmeas.printed(log, f"{bank}_f_code8")
    return values


def interpolated(frequency, vector, at):
    where = math.log(at)
    return complex(np.interp(where, np.log(frequency), vector.real), np.interp(where, np.log(frequency), vector.imag))


def ota_gains(folder, wide, code):
    """Each OTA's DC gain, and fn and zeta of A(s) = A0 / (1 + 2 zeta s/wn + (s/wn)^2) that give its
    measured gain at the mode's cutoff, into its load at the code; its UGF; its input admittance at
    the cutoff; and OTA2's complex gain at the first tone."""
    jbsearch.simulate(folder, f"openloop{wide}", jbsearch.deck("openloop", wide=wide, trimmed=code))
    for name in ("ol", "olin"):
        shutil.copyfile(folder / f"{name}-trimmed.txt", folder / f"{name}-trimmed-{wide}.txt")
    frequency, gains = jbmeas.read_complex(folder / f"ol-trimmed-{wide}.txt", 2)
    inputs, admittances = jbmeas.read_complex(folder / f"olin-trimmed-{wide}.txt", 2)
    target = jbsearch.TARGET_HZ[wide]
    values = {}
    for ota, (gain, admittance) in enumerate(zip(gains, admittances), 1):
        a0 = abs(gain[0])
        fn, zeta = second_order(a0, interpolated(frequency, gain, target), target)
        values.update({f"a{ota}_gain": a0, f"a{ota}_fn": fn, f"a{ota}_zeta": zeta,
                       f"a{ota}_ugf": jbmeas.crossing(frequency, np.abs(gain), 1.0)})
        at = interpolated(inputs, admittance, target)
        values[f"gin{ota}"], values[f"cin{ota}"] = at.real, at.imag / (2 * math.pi * target)
    values["a2_tone"] = interpolated(frequency, gains[1], TONES_HZ[0])
    return values


def second_order(a0, gain, frequency):
    """fn and zeta of A0 / (1 + 2 zeta jf/fn - (f/fn)^2) equal to the complex gain at the frequency."""
    ratio = a0 / gain
    if not (ratio.real < 1 and ratio.imag > 0):
        raise jbmeas.MeasureError(f"the OTA's gain {gain:.4g} at {frequency:g} Hz fits no second-order roll-off from {a0:.4g}")
    fn = frequency / math.sqrt(1 - ratio.real)
    return fn, ratio.imag * fn / (2 * frequency)


def output_stage(folder, wide, code, values):
    """Swing limit (V peak, differential) and the closed loop's cubic coefficient (1/V^2).

    OTA2's open-loop curve y = a1 e + a3 e^3 gives a3/a1^3 at its output; the filter's loop around
    OTA2, T = A2 (jwC2 + G2 G3 / (G_Q + jwC1)) / (jwC2 + G2) at the first tone, divides it by
    |1 + T|. OTA1's share is left out: at 1 MHz its output swings about a twentieth of OTA2's."""
    jbsearch.simulate(folder, f"otaswing{wide}", jbsearch.deck("otaswing", wide=wide, trim=code), first_op=True)
    kept = folder / f"swing-wave-{wide}.txt"
    shutil.copyfile(folder / "swing-wave.txt", kept)
    time, (drive, response) = jbmeas.read_wave(kept, 2)
    falling = time >= 4e-6
    a1, a3, swing = jbmeas.odd_transfer(drive[falling], response[falling], FIT_SPAN_V)
    omega = 2 * math.pi * TONES_HZ[0]
    c1, c2 = values["c1_fixed"] + bank_bits(values, "c1", code), values["c2_fixed"] + bank_bits(values, "c2", code)
    g_q, g_2, g_3 = 1 / values["r_q"], 1 / values["r_2"], 1 / values["r_3"]
    loop = values["a2_tone"] * (1j * omega * c2 + g_2 * g_3 / (g_q + 1j * omega * c1)) / (1j * omega * c2 + g_2)
    return swing, a3 / a1 ** 3 / abs(1 + loop)


def ideal_cutoff(values, code, source_ohm=50.0):
    """The -3 dB cutoff (Hz) of the same network at the code with ideal integrators:
    H = -(1/R_in') / (s^2 R2 C1 C2 + s R2 C2 / R_Q + 1/R3), R_in' the input resistor with the
    source's 50 Ohm. The transistor filter's cutoff over this one is the OTAs' lift."""
    c1, c2 = values["c1_fixed"] + bank_bits(values, "c1", code), values["c2_fixed"] + bank_bits(values, "c2", code)
    frequency = np.geomspace(1e5, 2e8, 4000)
    s = 2j * math.pi * frequency
    response = -(1 / (values["r_in"] + source_ohm)) / (s ** 2 * values["r_2"] * c1 * c2 + s * values["r_2"] * c2 / values["r_q"] + 1 / values["r_3"])
    return jbmeas.cutoff(frequency, response)


def bank_bits(values, bank, code):
    return sum(values[f"{bank}_bit{bit}"] for bit in range(4) if code >> bit & 1)


# ------------------------------------------------------------------
# the model's parameters
# ------------------------------------------------------------------

def parameters(blocks, vdd):
    """The parameter overrides of jb_filter_rnm, one `.NAME(value)` a line, from both modes' blocks."""
    wide = blocks["wide"]
    lines = [("R_SOURCE", 50.0), ("R_IN", wide["r_in"]), ("R_Q", wide["r_q"]), ("R_2", wide["r_2"]), ("R_3", wide["r_3"])]
    for mode in ("wide", "narrow"):
        values, suffix = blocks[mode], mode.upper()
        for bank in ("c1", "c2"):
            lines.append((f"{bank.upper()}_FIXED_{suffix}", values[f"{bank}_fixed"]))
            lines += [(f"{bank.upper()}_BIT{bit}_{suffix}", values[f"{bank}_bit{bit}"]) for bit in range(4)]
        for node in (1, 2):
            lines += [(f"CVG{node}_{suffix}", values[f"cvg{node}"] + values[f"cin{node}"]), (f"GVG{node}_{suffix}", values[f"gin{node}"])]
        for ota in (1, 2):
            lines += [(f"A{ota}_{name.upper()}_{suffix}", values[f"a{ota}_{name}"]) for name in ("gain", "fn", "zeta")]
        lines += [(f"SWING_{suffix}", values["swing"]), (f"K3_{suffix}", values["k3"])]
    lines.append(("VCM", vdd / 2))
    return ",\n".join(f"  .{name}({value:.9g})" for name, value in lines) + "\n"


# ------------------------------------------------------------------
# the model in each simulator
# ------------------------------------------------------------------

def tool(name):
    found = shutil.which(name)
    if not found:
        raise jbmeas.MeasureError(f"{name} is not installed: the model bench needs Icarus Verilog and Verilator")
    return found


def execute(command, folder, log_name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(%Error|ERROR|FATAL|.*: error:)", done.stdout + done.stderr):
        raise jbmeas.MeasureError(f"{' '.join(map(str, command[:2]))} failed in {folder / log_name}")
    return done.stdout


def build(folder, simulator):
    """The command that runs the testbench in one simulator."""
    if simulator == "icarus":
        execute([tool("iverilog"), "-g2012", "-I", ".", "-o", "model-icarus.vvp", *map(str, SOURCES)], folder, "model-icarus-build.log")
        return [tool("vvp"), "-n", "model-icarus.vvp"]
    execute([tool("verilator"), "--binary", "--build-jobs", "1", "-Wno-fatal", "-I.", "--Mdir", "model-verilator",
             "--top-module", "jb_filter_tb", "-o", "jb_filter_tb", *map(str, SOURCES)], folder, "model-verilator-build.log")
    return [str(folder / "model-verilator" / "jb_filter_tb")]


def record(folder, command, simulator, wide, code, kind):
    """The record that one run of the testbench writes, and the model's f0, Q and gain that it prints."""
    mode = dict(MODES)[wide]
    out = f"{kind}-{simulator}-{mode}.txt" if kind == "impulse" else f"record-{simulator}-{mode}.txt"
    arguments = [f"+mode={wide}", f"+trim={code}", f"+record={kind}", f"+out={out}"]
    if kind == "impulse":
        arguments += [f"+amplitude={IMPULSE_V:g}", f"+samples={IMPULSE_SAMPLES}"]
    else:
        arguments += [f"+amplitude={TONE_PEAK_V:g}", f"+samples={RECORD_SAMPLES}", f"+f1={TONES_HZ[0]:g}",
                      f"+f2={TONES_HZ[1]:g}", f"+start={SETTLE_S:g}"]
    log = execute(command + arguments, folder, f"{kind}-{simulator}-{mode}.log")
    values = np.loadtxt(folder / out, ndmin=1)
    if kind != "impulse":
        # the raw record is 19 MB; its spectrum is kept
        (folder / out).unlink()
    if values.size != (IMPULSE_SAMPLES if kind == "impulse" else RECORD_SAMPLES):
        raise jbmeas.MeasureError(f"{out} holds {values.size} samples")
    design = {name: jbmeas.printed(log, name) for name in ("model_f0_hz", "model_q", "model_gain")}
    return values, design


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

def model(folder):
    vdd = float(jbsearch.environment("vdd"))
    blocks, codes, transistor = {}, {}, {}
    for wide, mode in MODES:
        cutoffs, _, _ = jbsearch.search(folder, wide)
        codes[mode] = jbmeas.best_code(cutoffs, jbsearch.TARGET_HZ[wide])
        transistor[mode] = cutoffs[codes[mode]]
        values = network(folder, wide)
        values.update(ota_gains(folder, wide, codes[mode]))
        values["swing"], values["k3"] = output_stage(folder, wide, codes[mode], values)
        blocks[mode] = values
    (folder / "jb_filter_params.svh").write_text(parameters(blocks, vdd))

    frequency = np.geomspace(1e5, 2e8, 400)
    for simulator in SIMULATORS:
        command = build(folder, simulator)
        for wide, mode in MODES:
            impulse, design = record(folder, command, simulator, wide, codes[mode], "impulse")
            response = jbmeas.sampled_response(impulse, SAMPLE_HZ, frequency)
            fc = jbmeas.cutoff(frequency, response)
            error = 100 * (fc / transistor[mode] - 1)
            tones, products, (bins, amplitude) = jbmeas.two_tone(
                record(folder, command, simulator, wide, codes[mode], "twotone")[0], SAMPLE_HZ, *TONES_HZ)
            im3 = jbmeas.db(products.max() / tones.min())
            kept = bins <= SPECTRUM_TOP_HZ
            np.savetxt(folder / f"twotone-{simulator}-{mode}.txt", np.column_stack((bins[kept], amplitude[kept])), fmt="%.6e")
            if simulator == SIMULATORS[0]:
                print(f"code_{mode} = {codes[mode]}")
                print(f"transistor_fc_{mode}_mhz = {transistor[mode] / 1e6:.6g}")
                print(f"model_f0_{mode}_mhz = {design['model_f0_hz'] / 1e6:.6g}")
                print(f"model_q_{mode} = {design['model_q']:.6g}")
                print(f"model_gain_{mode}_db = {jbmeas.db(design['model_gain']):.6g}")
                ideal = ideal_cutoff(blocks[mode], codes[mode])
                print(f"ideal_fc_{mode}_mhz = {ideal / 1e6:.6g}")
                print(f"lift_{mode}_pct = {100 * (transistor[mode] / ideal - 1):.6g}")
            print(f"{simulator}_fc_{mode}_mhz = {fc / 1e6:.6g}")
            print(f"{simulator}_{mode}_fc_err_pct = {error:.6g}")
            print(f"fc_err_pct = {error:.6g}")
            print(f"{simulator}_{mode}_im3_dbc = {im3:.6g}")
            print(f"im3_dbc = {im3:.6g}")


def table(folder):
    """The model against the transistors, one line a corner and mode, from the runs in folder."""
    logs = sorted(pathlib.Path(folder).glob("*/command.log"))
    if not logs:
        raise jbmeas.MeasureError(f"{folder} holds no run of the model bench")
    lines = ["| corner | mode | code | transistors (MHz) | Icarus (MHz) | error (%) | Verilator (MHz) | error (%) | IM3 (dBc) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for log in logs:
        text = log.read_text()
        for _, mode in MODES:
            row = [log.parent.name, mode, f"{jbmeas.printed(text, f'code_{mode}'):.0f}", f"{jbmeas.printed(text, f'transistor_fc_{mode}_mhz'):.4f}"]
            for simulator in SIMULATORS:
                row += [f"{jbmeas.printed(text, f'{simulator}_fc_{mode}_mhz'):.4f}", f"{jbmeas.printed(text, f'{simulator}_{mode}_fc_err_pct'):+.2f}"]
            row.append(f"{jbmeas.printed(text, f'{SIMULATORS[0]}_{mode}_im3_dbc'):.1f}")
            lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) == 3 and argv[1] == "table":
        return jbsearch.guarded(lambda: print(table(argv[2])))
    if len(argv) == 1:
        return jbsearch.guarded(lambda: model(pathlib.Path(jbsearch.environment("dir"))))
    raise SystemExit("usage: jbmodel.py (through signoff) | jbmodel.py table FOLDER")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
