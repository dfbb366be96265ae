# ------------------------------------------------------------------
# jblogic.py  Logic bench of the SAR: RTL, lint, synthesised cells
# ------------------------------------------------------------------
"""Logic bench of jacbiquad's tuning loop: `python3 benches/jblogic.py` from the project's root.

Works in $SIGNOFF_DIR when set, else in a temporary folder. Runs the self-checking testbench
rtl/jb_sar_tb.sv (with the replica model rtl/jb_rcrep_rnm.sv) in Icarus Verilog on the RTL;
Verilator's lint (-Wall) on rtl/jb_sar.sv with its trim driver rtl/jb_sar_drive.sv; then the same testbench on the synthesised design,
mapped by tools/sar_netlist.py's Yosys script and written by Yosys as Verilog, with the kit's cell
models from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/ in two ways:

  unit  the functional models (-DFUNCTIONAL) with a 1 ns delay in each flop and latch
        (-DUNIT_DELAY=#1), so that the order of a flop's output and the clock gates shows;
  zero  the timing models without their specify blocks (Icarus leaves them out unless
        -gspecify, under which the kit's lpflow_bleeder_1 does not elaborate): zero delays.

Prints sar_cells and sar_transistors (the kit's devices in the mapped cells), logic_failures,
gate_failures (both ways together; each also as gate_unit_failures and gate_zero_failures),
lint_warnings, and netlist_stale (1 when cells/jb_sar.spice is not what tools/sar_netlist.py
writes from the RTL now). A tool that can't run or fails, a run with no
`failures =` line, or a crash, prints an `Error:` line and exits non-zero.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import sar_netlist  # noqa: E402

RTL = ROOT / "rtl" / "jb_sar.sv"
DRIVE = ROOT / "rtl" / "jb_sar_drive.sv"
MODEL = ROOT / "rtl" / "jb_rcrep_rnm.sv"
BENCH = ROOT / "rtl" / "jb_sar_tb.sv"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
# the cells' flops move their outputs 1 ns after the clock edge (unit delay); the bench lets an
# output lag the edge that moves it by this much
GATE_TOL_PS = 1500


class BenchError(Exception):
    pass


def tool(name):
    found = shutil.which(name)
    if not found:
        raise BenchError(f"{name} is not on PATH")
    return found


def execute(command, folder, log_name, ok_codes=(0,)):
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} could not run: {error}") from None
    text = done.stdout + done.stderr
    (folder / log_name).write_text(text)
    if done.returncode not in ok_codes:
        raise BenchError(f"{pathlib.Path(str(command[0])).name} exited with {done.returncode} (see {folder / log_name})")
    return text


def failures(text, folder, log_name):
    """N of the bench's last line `failures = N`; its FAIL lines are printed."""
    found = re.findall(r"(?m)^failures = (\d+)\s*$", text)
    if not found:
        raise BenchError(f"the testbench printed no `failures =` line (see {folder / log_name})")
    for line in text.splitlines():
        if line.startswith("FAIL ") or line.startswith("codes checked"):
            # echoed so that no line reads as a figure
            print(f"  {log_name.removesuffix('.log')}: {line.replace(' = ', ' is ')}")
    return int(found[-1])


def simulate(folder, name, sources, defines=(), plusargs=()):
    vvp = folder / f"{name}.vvp"
    execute([tool("iverilog"), "-g2012", *[f"-D{item}" for item in defines], "-o", vvp, *sources],
            folder, f"{name}-build.log")
    text = execute([tool("vvp"), "-n", vvp, *plusargs], folder, f"{name}.log")
    return failures(text, folder, f"{name}.log")


def lint(folder):
    """Verilator's warnings on the RTL (-Wall); an error other than its count of warnings fails."""
    text = execute([tool("verilator"), "--lint-only", "-Wall", "--top-module", "jb_sar", DRIVE, RTL], folder, "lint.log", ok_codes=(0, 1))
    warnings = re.findall(r"(?m)^%Warning", text)
    errors = [line for line in text.splitlines()
              if line.startswith("%Error") and not re.match(r"%Error: Exiting due to \d+ warning", line)]
    if errors:
        raise BenchError(f"verilator: {errors[0]}")
    return len(warnings)


def bench(folder):
    pdk = os.environ.get("PDK_ROOT")
    models = pathlib.Path(pdk or "") / CELL_MODELS
    if not pdk or not (models / "sky130_fd_sc_hd.v").exists() or not (models / "primitives.v").exists():
        raise BenchError(f"PDK_ROOT ({pdk!r}) holds no {CELL_MODELS}/sky130_fd_sc_hd.v and primitives.v")

    logic = simulate(folder, "rtl", [DRIVE, RTL, MODEL, BENCH])
    warnings = lint(folder)

    module, version = sar_netlist.synthesise(folder / "synth")
    kit = sar_netlist.kit_subcircuits(pathlib.Path(pdk) / sar_netlist.KIT_SPICE)
    text, count, used = sar_netlist.netlist(module, version, kit)
    committed = ROOT / "cells" / "jb_sar.spice"
    stale = int(not committed.exists() or committed.read_text() != text)

    gates = folder / "synth" / "jb_sar_gates.v"
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    plus = [f"+tol_ps={GATE_TOL_PS}"]
    unit = simulate(folder, "gate-unit", [*cells, gates, MODEL, BENCH], ("FUNCTIONAL", "UNIT_DELAY=#1"), plus)
    zero = simulate(folder, "gate-zero", [*cells, gates, MODEL, BENCH], (), plus)

    print(f"sar_cells = {count}")
    print(f"sar_transistors = {sar_netlist.transistors(used, kit)}")
    print(f"logic_failures = {logic}")
    print(f"gate_unit_failures = {unit}")
    print(f"gate_zero_failures = {zero}")
    print(f"gate_failures = {unit + zero}")
    print(f"lint_warnings = {warnings}")
    print(f"netlist_stale = {stale}")


def main():
    try:
        given = os.environ.get("SIGNOFF_DIR")
        if given:
            folder = pathlib.Path(given).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            bench(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="jblogic-") as scratch:
                bench(pathlib.Path(scratch))
    except (BenchError, sar_netlist.NetlistError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
