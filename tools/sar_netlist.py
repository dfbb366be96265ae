# ------------------------------------------------------------------
# sar_netlist.py  jb_sar: RTL to sky130_fd_sc_hd cells to a SPICE netlist
# ------------------------------------------------------------------
"""`python3 tools/sar_netlist.py [OUT] [--work build/sar]` (OUT: cells/jb_sar.spice) synthesises
rtl/jb_sar.sv with Yosys (read_verilog -sv, synth, dfflibmap and abc on the kit's typical
Liberty, no probe or lpflow cell; its trim drivers, rtl/jb_sar_drive.sv, mapped to buf_4) and writes the transistor-level netlist of the SAR: one X line a
cell with its pins in the order of the kit's .subckt (VGND VNB -> vss, VPB VPWR -> vdd), an
estimated wire load a net, and the used cells' subcircuits copied verbatim from the kit's
sky130_fd_sc_hd.spice. The work folder keeps the Yosys script and log, and the mapped design as
Verilog (jb_sar_gates.v, for the logic bench's gate-level run) and as JSON.

Exits non-zero, with an `Error:` line, when Yosys fails, the design holds a cell that is not
allowed or has no kit subcircuit, or a net can't be named.
"""

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "jb_sar.sv"
# the trim lines' driver, a cell of its own until it is mapped to the kit's buf_4
DRIVE = ROOT / "rtl" / "jb_sar_drive.sv"
DRIVE_CELL = "sky130_fd_sc_hd__buf_4"
TOP = "jb_sar"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# cells the flow does not use (the stock OpenROAD platform's list): probe points draw metal on every
# layer, lpflow cells belong to several power domains
DONT_USE = ("*probe*", "*lpflow*")
# the subcircuit's pins, in this order
PINS = ["clk", "rst_n", "cal", "auto", "tin0", "tin1", "tin2", "tin3", "cmp", "rst", "chg", "stb",
        "trial0", "trial1", "trial2", "trial3", "trim0", "trim1", "trim2", "trim3", "done", "vdd", "vss"]
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
# estimated wire load of a net: a fixed part and a part a fan-out (cell input pin), in fF
WIRE_FF = 0.5
WIRE_FF_PER_FANOUT = 1.0


class NetlistError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / LIBERTY).exists():
        raise NetlistError(f"PDK_ROOT ({root!r}) holds no {LIBERTY}")
    return pathlib.Path(root)


# ------------------------------------------------------------------
# synthesis
# ------------------------------------------------------------------

def script(liberty, work):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog -sv {DRIVE} {RTL}",
        f"hierarchy -check -top {TOP}",
        # the trim lines' drivers stay cells through synthesis, then become the kit's buffer
        "setattr -mod -set keep_hierarchy 1 jb_sar_drive",
        f"synth -top {TOP} -flatten",
        # flops and latches first (dfflibmap may add inverters), then the logic
        f"dfflibmap -liberty {liberty} {dont_use}",
        # the clock gates' ANDs are mapped alone, so that gclk, wclk, jclk, ld and the trial
        # latches' gates sg stay cells' outputs, each one gate on its clock (no hazard while the
        # clock holds it low), and rst and stb each stay one 2-input gate after wclk (abc would
        # fold wclk into stb). gclk and wclk go together, so that wclk is one and3 on clk, en_l
        # and ew_l, as in the previous netlist: its edges then come from clk itself. Made from
        # gclk instead (an and2 after gclk's and2; smoke run, scratch build/sar/slim-tt), the
        # four windows at tt read 24.988 to 24.994 ns: gclk's edges moved with the load of the
        # gates on it that switch at that edge (jclk switches at a window's opening edge, not
        # at its closing one)
        "select -set gclk_and w:gclk w:wclk %u %ci1 c:* %i",
        "select -set clock_and w:jclk w:ld w:sg %u %u %ci1 c:* %i",
        # rst and stb alone too, on wclk and the kept R (r_q) and S (s_q): abc would read R's
        # flop w_q and make rst a nor2, a stage shorter than stb's and2
        "select -set window w:rst w:stb %u %ci1 c:* %i",
        f"abc -liberty {liberty} {dont_use} @gclk_and @clock_and @window %u %u %n",
        f"abc -liberty {liberty} {dont_use} @gclk_and",
        f"abc -liberty {liberty} {dont_use} @clock_and",
        f"abc -liberty {liberty} {dont_use} @window",
        "opt_clean -purge",
        # the window: rst falls at wclk's rise through one inversion more or less than stb rises.
        # From wclk into 2.5 fF at tt (a scratch ngspice run of the kit's cells): abc's nor2b_1
        # 56 ps against its and2_0 109 ps, a window 53 ps long; and2b_1 128 ps against
        # and2_2 127 ps. With this pair the previous netlist's smoke run (signoff sim, scratch
        # build/sar/sar.toml sarsmoke) read 24.991 ns at tt and 24.998 ns at ff, 1.98 V, 100 C
        f"techmap -map {work / 'window_gates.v'} w:rst w:stb %u %ci1 c:* %i",
        "select -assert-count 1 w:rst %ci1 t:sky130_fd_sc_hd__and2b_1 %i",
        "select -assert-count 1 w:stb %ci1 t:sky130_fd_sc_hd__and2_2 %i",
        f"techmap -map {work / 'drive_cell.v'} c:* t:jb_sar_drive %i",
        f"hierarchy -top {TOP}",
        f"select -assert-count 4 t:{DRIVE_CELL}",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr {work / 'jb_sar_gates.v'}",
        f"write_json {work / 'jb_sar_gates.json'}",
        "",
    ])


# the cells abc may give rst (= ~wclk & R) and stb (= wclk & S), each mapped to its matched cell
WINDOW_GATES = """\
module sky130_fd_sc_hd__nor2b_1 (input A, input B_N, output Y);
  sky130_fd_sc_hd__and2b_1 _TECHMAP_REPLACE_ (.A_N(A), .B(B_N), .X(Y));
endmodule
module sky130_fd_sc_hd__and2_0 (input A, input B, output X);
  sky130_fd_sc_hd__and2_2 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(X));
endmodule
module sky130_fd_sc_hd__and2_1 (input A, input B, output X);
  sky130_fd_sc_hd__and2_2 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(X));
endmodule
"""


DRIVE_MAP = f"""\
module jb_sar_drive (input a, output x);
  {DRIVE_CELL} _TECHMAP_REPLACE_ (.A(a), .X(x));
endmodule
"""


def device_counts(kit):
    """The number of devices (X lines: the kit's transistors) in each cell's subcircuit."""
    return {name: sum(1 for line in text.splitlines()[1:] if line[:1].upper() == "X")
            for name, (_, text) in kit.items()}


def transistor_liberty(liberty, counts, out):
    """Write a copy of the kit's Liberty whose cell areas are the cells' transistor counts, so that
    dfflibmap and abc, which minimise area, minimise transistors, and `stat -liberty` counts them.
    A cell without a subcircuit gets an area that keeps it out."""
    lines, cell = [], None
    for line in liberty.read_text().splitlines(keepends=True):
        found = re.match(r'\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', line)
        if found:
            cell = found.group(1)
        found = re.match(r"(\s*)area\s*:\s*[-+0-9.eE]+\s*;", line)
        if found and cell:
            line = f"{found.group(1)}area : {counts.get(cell, 10000)}.0;\n"
        lines.append(line)
    out.write_text("".join(lines))


def synthesise(work):
    """Synthesise rtl/jb_sar.sv in work; return the mapped design (JSON) and Yosys's version."""
    yosys = shutil.which("yosys")
    if not yosys:
        raise NetlistError("yosys is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    liberty = work / ("transistors_" + LIBERTY.rsplit("/", 1)[-1])
    transistor_liberty(pdk_root() / LIBERTY, device_counts(kit_subcircuits(pdk_root() / KIT_SPICE)), liberty)
    (work / "window_gates.v").write_text(WINDOW_GATES)
    (work / "drive_cell.v").write_text(DRIVE_MAP)
    (work / "jb_sar.ys").write_text(script(liberty, work))
    done = subprocess.run([yosys, "-q", "-l", str(work / "yosys.log"), "-s", str(work / "jb_sar.ys")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise NetlistError(f"yosys failed (see {work / 'yosys.log'}): " + " | ".join(tail))
    version = subprocess.run([yosys, "-V"], capture_output=True, text=True).stdout.strip()
    design = json.loads((work / "jb_sar_gates.json").read_text())
    if TOP not in design["modules"]:
        raise NetlistError(f"the mapped design holds no module {TOP}")
    return design["modules"][TOP], version


# ------------------------------------------------------------------
# the kit's subcircuits
# ------------------------------------------------------------------

def kit_subcircuits(path):
    """Each cell's pin list and verbatim text (.subckt to .ends) from the kit's SPICE file."""
    cells = {}
    lines = path.read_text().splitlines()
    index = 0
    while index < len(lines):
        if lines[index].lower().startswith(".subckt "):
            start = index
            while not lines[index].lower().startswith(".ends"):
                index += 1
            text = lines[start:index + 1]
            header = text[0].split()
            for more in text[1:]:
                if not more.startswith("+"):
                    break
                header += more[1:].split()
            cells[header[1]] = (header[2:], "\n".join(text))
        index += 1
    return cells


# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

def spice_name(name):
    """A net name for SPICE: brackets become an underscore and the index (cnt[3] -> cnt_3)."""
    name = re.sub(r"\[(\d+)\]", r"_\1", name.lstrip("\\"))
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    """A SPICE name for each bit: the port's (tin[2] -> tin2), else a named wire's, else n<bit>."""
    names = {}
    for port, item in module["ports"].items():
        for position, bit in enumerate(item["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to the constant {bit}")
            name = port if len(item["bits"]) == 1 else f"{port}{position}"
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are one net")
            names[bit] = name
    taken = set(names.values())
    for wire, item in sorted(module["netnames"].items(), key=lambda entry: (entry[1]["hide_name"], entry[0])):
        if item["hide_name"]:
            continue
        for position, bit in enumerate(item["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            name = spice_name(wire if len(item["bits"]) == 1 else f"{wire}[{position}]")
            if name in taken or name in ("vdd", "vss"):
                name = f"{name}_n{bit}"
            names[bit] = name
            taken.add(name)
    return names


def netlist(module, version, kit):
    names = net_names(module)
    cells = sorted(module["cells"].items())
    if not cells:
        raise NetlistError("the mapped design holds no cell")
    used, lines, fanout, drivers = {}, [], {}, {}
    for instance, (cell_name, cell) in enumerate(cells):
        kind = cell["type"]
        if not kind.startswith("sky130_fd_sc_hd__"):
            raise NetlistError(f"cell {cell_name} is {kind}, not a kit cell")
        if any(re.fullmatch(pattern.replace("*", ".*"), kind) for pattern in DONT_USE):
            raise NetlistError(f"cell {cell_name} is {kind}, which is not to be used")
        if kind not in kit:
            raise NetlistError(f"{kind} has no subcircuit in the kit's SPICE file")
        pins, _ = kit[kind]
        used[kind] = used.get(kind, 0) + 1
        label = f"X{instance}_{kind.removeprefix('sky130_fd_sc_hd__')}"
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                # an output the design leaves open (such as Q_N)
                nodes.append(f"nc_{instance}_{pin.lower()}")
                continue
            if len(bits) != 1 or isinstance(bits[0], str):
                raise NetlistError(f"{cell_name} pin {pin} is {bits}")
            bit = bits[0]
            if bit not in names:
                names[bit] = f"n{bit}"
            nodes.append(names[bit])
            if cell["port_directions"].get(pin) == "input":
                fanout[names[bit]] = fanout.get(names[bit], 0) + 1
            else:
                drivers.setdefault(names[bit], []).append(label)
        lines.append(f"{label} {' '.join(nodes)} {kind}")
    for net, labels in drivers.items():
        if len(labels) > 1:
            raise NetlistError(f"net {net} has {len(labels)} drivers: {', '.join(labels)}")

    inputs = [name for name in PINS if name in names.values() and name not in drivers and name not in ("vdd", "vss")]
    outputs = [name for name in PINS if name in drivers]
    missing = [name for name in PINS[:-2] if name not in names.values()]
    if missing:
        raise NetlistError(f"the mapped design lacks the pins {', '.join(missing)}")

    count = sum(used.values())
    devices = transistors(used, kit)
    text = [
        "* ------------------------------------------------------------------",
        "* jb_sar.spice  SAR of the RC tuning loop, sky130_fd_sc_hd cells",
        "* ------------------------------------------------------------------",
        "* GENERATED by tools/sar_netlist.py from rtl/jb_sar.sv and rtl/jb_sar_drive.sv: do not edit; run",
        "* `python3 tools/sar_netlist.py` again after any change of the RTL.",
        f"* {version}",
        f"* mapped on {LIBERTY.rsplit('/', 1)[-1]} (dfflibmap, abc), its areas replaced by the cells'",
        f"* transistor counts, without the cells {', '.join(DONT_USE)}.",
        f"* {count} cells, {devices} transistors: "
        + ", ".join(f"{n} {k.removeprefix('sky130_fd_sc_hd__')}" for k, n in sorted(used.items())),
        "* Each X line is a cell with its pins in the order of the kit's .subckt, the",
        "* wells and supplies VGND VNB -> vss, VPB VPWR -> vdd. The kit's cell subcircuits",
        "* follow the SAR's, copied verbatim from sky130_fd_sc_hd.spice (they carry no",
        "* junction areas). Inputs: " + " ".join(inputs) + ".",
        "* Outputs: " + " ".join(outputs) + ".",
        "",
        ".subckt jb_sar " + " ".join(PINS),
        *lines,
        "",
        f"* estimated wire loads, not extracted: {WIRE_FF} fF a net plus {WIRE_FF_PER_FANOUT} fF a fan-out",
        "* (cell input pin) on it; the pins' own loads outside the SAR are the user's",
    ]
    nets = sorted(set(fanout) | set(drivers))
    for number, net in enumerate(nets):
        value = WIRE_FF + WIRE_FF_PER_FANOUT * fanout.get(net, 0)
        text.append(f"Cw{number} {net} vss {value:g}f  $ fan-out {fanout.get(net, 0)}")
    text += [".ends jb_sar", "", "* ------------------------------------------------------------------",
             "* the kit's cells (sky130_fd_sc_hd.spice, verbatim)",
             "* ------------------------------------------------------------------"]
    for kind in sorted(used):
        text += ["", kit[kind][1]]
    return "\n".join(text) + "\n", count, used


def transistors(used, kit):
    """The sky130_fd_pr devices that the used cells instantiate."""
    counts = device_counts(kit)
    return sum(n * counts[kind] for kind, n in used.items())


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("out", nargs="?", help="the netlist to write (default cells/jb_sar.spice)")
    parser.add_argument("--out", dest="out_option", help="the same, as an option")
    parser.add_argument("--work", default=str(ROOT / "build" / "sar"))
    options = parser.parse_args(argv[1:])
    options.out = options.out or options.out_option or str(ROOT / "cells" / "jb_sar.spice")
    try:
        module, version = synthesise(pathlib.Path(options.work).resolve())
        kit = kit_subcircuits(pdk_root() / KIT_SPICE)
        text, count, used = netlist(module, version, kit)
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        print(f"Error: {error}")
        return 1
    out = pathlib.Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"sar_cells = {count}")
    print(f"sar_transistors = {transistors(used, kit)}")
    print(f"wrote {out}: " + ", ".join(f"{n} {k.removeprefix('sky130_fd_sc_hd__')}" for k, n in sorted(used.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
