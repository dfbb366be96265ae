# ------------------------------------------------------------------
# schgen.py  Writes and netlists xschem leaf schematics
# ------------------------------------------------------------------
"""Leaf schematics of jacbiquad are typed out by small scripts in cells/src/ through this module.

A device is placed on a grid and each of its pins gets a net label, so the drawing has no wires to
route; a text beside each device gives its size and the reason for it. Usage in a cell script:

    sheet = Sheet("jb_ota", "Feedforward OTA with mirror outputs")
    sheet.pin("inp", "in")
    sheet.device("M1", "nfet_01v8_lvt", D="x1p", G="inp", S="tail", B="vss", W=8, L=0.5, nf=4, note="gm1 1.2 mS")
    sheet.capacitor("Cw1", "oxp", "vss", "30f", note="estimated wire load")
    sheet.write("cells/jb_ota.sch")

`python3 tools/schgen.py --netlist cells/jb_ota.sch build/cells` writes build/cells/jb_ota.spice, a
.subckt of the pins in the order given, with xschem and the kit's xschemrc.
"""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

KIT_SYMBOLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/xschem/sky130_fd_pr")
XSCHEMRC = KIT_SYMBOLS.parent / "xschemrc"
DIFFUSION_UM = 0.29  # source/drain extension used for junction areas, as the kit's symbols do

# Isolated p-well junctions, fF/um^2 and fF/um: pw2dn at 0.9 V reverse and ps2dn at zero bias, typical.
# The kit's own diodes divide rs = 9e-10 Ohm by the area, a branch of about 1e11 S that costs
# ngspice microamps of KCL and wipes out every MOS noise source in .noise, so the junctions go in
# as estimated capacitors.
PWELL_CJ, PWELL_CJSW = 0.279, 0.297
DNW_CJ, DNW_CJSW = 0.0774, 0.817

# Grid of the drawing
COLUMN = 360
ROW = 160
PER_COLUMN = 8


def symbol_pins(path):
    """{pin name: (x, y)} of an xschem symbol, from its pin boxes (layer 5)."""
    pins = {}
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*?name=(\w+)", pathlib.Path(path).read_text()):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        pins[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def device_symbol(model):
    path = KIT_SYMBOLS / f"{model}.sym"
    if not path.exists():
        raise SystemExit(f"schgen: no kit symbol {path}")
    return path


def xschem_library():
    found = subprocess.run(["xschem", "--help"], capture_output=True, text=True).stdout
    for folder in ("/usr/local/share/xschem/xschem_library/devices", "/usr/share/xschem/xschem_library/devices"):
        if pathlib.Path(folder).is_dir():
            return pathlib.Path(folder)
    raise SystemExit("schgen: xschem's devices library not found" + ("" if found else " (and xschem did not run)"))


def junctions(width, fingers):
    """Drain and source areas and perimeters of a fingered MOS, in the kit symbols' own formulas."""
    per = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {
        "ad": drains * per * DIFFUSION_UM, "pd": 2 * drains * (per + DIFFUSION_UM),
        "as": sources * per * DIFFUSION_UM, "ps": 2 * sources * (per + DIFFUSION_UM),
    }


def number(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


class Sheet:
    def __init__(self, name, description):
        self.name, self.description = name, description
        self.pins, self.items, self.texts = [], [], []
        self.places = 0

    def pin(self, net, direction):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        self.pins.append((net, kind))

    def _place(self):
        column, row = divmod(self.places, PER_COLUMN)
        self.places += 1
        return 200 + column * COLUMN, -200 - row * ROW

    def _put(self, symbol, name, nets, attributes, note):
        x, y = self._place()
        pins = symbol_pins(symbol)
        missing = sorted(set(pins) - set(nets)) + sorted(set(nets) - set(pins))
        if missing:
            raise SystemExit(f"schgen: {self.name}.{name}: pins {missing} do not match {symbol.name} ({sorted(pins)})")
        self.items.append((symbol, x, y, name, attributes))
        for pin, (px, py) in pins.items():
            self.items.append(("label", x + px, y + py, nets[pin], px > 0))
        self.texts.append((x + 45, y - 20, f"{name}: {note}"))

    def device(self, name, model, note, **nets_and_sizes):
        symbol = device_symbol(model)
        pins = symbol_pins(symbol)
        nets = {key: value for key, value in nets_and_sizes.items() if key in pins}
        sizes = {key: value for key, value in nets_and_sizes.items() if key not in pins}
        if model.startswith(("nfet", "pfet")):
            width, fingers = float(sizes["W"]), int(sizes.get("nf", 1))
            attributes = {"L": sizes["L"], "W": width, "nf": fingers, **junctions(width, fingers),
                          "nrd": 0, "nrs": 0, "sa": 0, "sb": 0, "sd": 0, "mult": 1}
        elif model.startswith("res_"):
            attributes = {"L": sizes["L"], "mult": 1} | ({"W": sizes["W"]} if "W" in sizes else {})
        elif model.startswith("cap_mim"):
            attributes = {"W": sizes["W"], "L": sizes["L"], "MF": 1}
        else:
            raise SystemExit(f"schgen: {model} is not a device that schgen knows")
        extra = set(sizes) - set(attributes)
        if extra:
            raise SystemExit(f"schgen: {self.name}.{name}: unknown sizes {sorted(extra)}")
        attributes |= {"model": model, "spiceprefix": "X"}
        self._put(symbol, name, nets, attributes, note)

    def capacitor(self, name, plus, minus, value, note):
        """An estimated parasitic (wire load, bottom plate), never a circuit element of the design."""
        self._put(xschem_library() / "capa.sym", name, {"p": plus, "m": minus}, {"m": 1, "value": value}, note)

    def isolated_well(self, body, pwell, deep):
        """Estimated junctions of an isolated p-well tied to body, its deep n-well on vdd.
        pwell and deep are (area in um^2, perimeter in um)."""
        self.capacitor("CPW", body, "vdd", f"{pwell[0] * PWELL_CJ + pwell[1] * PWELL_CJSW:.0f}f",
                       note=f"estimated p-well to deep n-well junction, {pwell[0]} um^2 and {pwell[1]} um at 0.9 V reverse")
        self.capacitor("CDNW", "vdd", "vss", f"{deep[0] * DNW_CJ + deep[1] * DNW_CJSW:.0f}f",
                       note=f"estimated deep n-well to substrate junction, {deep[0]} um^2 at zero bias")

    def write(self, path):
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines.append(f"T {{{self.name}.sch  {self.description}}} 0 -40 0 0 0.6 0.6 {{}}")
        lines.append("T {Generated by tools/schgen.py from cells/src/" + self.name + ".py; edit the script, not this file.} 0 0 0 0 0.3 0.3 {}")
        for index, (net, kind) in enumerate(self.pins):
            lines.append(f"C {{devices/{kind}.sym}} 60 {-200 - index * 40} 0 0 {{name=p{index + 1} lab={net}}}")
        labels = 0
        for item in self.items:
            if item[0] == "label":
                _, x, y, net, right = item
                labels += 1
                lines.append(f"C {{devices/lab_pin.sym}} {number(x)} {number(y)} 0 {int(right)} {{name=l{labels} sig_type=std_logic lab={net}}}")
                continue
            symbol, x, y, name, attributes = item
            library = "sky130_fd_pr" if symbol.parent == KIT_SYMBOLS else "devices"
            body = " ".join(f"{key}={number(value)}" for key, value in attributes.items())
            lines.append(f"C {{{library}/{symbol.name}}} {x} {y} 0 0 {{name={name} {body}}}")
        for x, y, text in self.texts:
            lines.append(f"T {{{text}}} {x} {y} 0 0 0.25 0.25 {{}}")
        pathlib.Path(path).write_text("\n".join(lines) + "\n")


def netlist(schematic, folder):
    """Netlist one leaf with xschem into FOLDER/CELL.spice, as a .subckt of its pins."""
    schematic, folder = pathlib.Path(schematic).resolve(), pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    home = pathlib.Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    argv = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set top_is_subckt 1; set undo_type memory",
            "-o", str(folder.resolve()), str(schematic)]
    done = subprocess.run(argv, capture_output=True, text=True, cwd=schematic.parent)
    out = folder / (schematic.stem + ".spice")
    if done.returncode != 0 or not out.exists():
        raise SystemExit(f"schgen: xschem failed on {schematic}:\n{done.stdout}{done.stderr}")
    text = out.read_text()
    if not re.search(rf"(?im)^\.subckt {re.escape(schematic.stem)}\b", text) or not re.search(r"(?im)^\.ends\b", text):
        raise SystemExit(f"schgen: {out} holds no .subckt {schematic.stem}")
    return out


if __name__ == "__main__":
    if len(sys.argv) < 4 or sys.argv[1] != "--netlist":
        raise SystemExit("usage: schgen.py --netlist CELL.sch [CELL.sch ...] FOLDER")
    for sheet_path in sys.argv[2:-1]:
        print(netlist(sheet_path, sys.argv[-1]))
