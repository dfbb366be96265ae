# ------------------------------------------------------------------
# datasheet.py  Datasheet tables and plots from the sign-off runs
# ------------------------------------------------------------------
"""python tools/datasheet.py SIGNOFF_FOLDER DOC_FOLDER

Reads the last sign-off runs under SIGNOFF_FOLDER (build/signoff) and rewrites the generated
blocks of DOC_FOLDER/datasheet.md, each between a line `<!-- generated: NAME -->` and a line
`<!-- end: NAME -->`, and the plots DOC_FOLDER/plots/ds_*.png. The prose around the blocks is
left as it is. No simulation is run.

The runs read, under SIGNOFF_FOLDER:
  jacbiquad/spec   the filter's sign-off run with the extracted OTA, and its model bench
  jb_otacm/spec    the drawn OTA block alone
  schematic/spec   the filter's sign-off run with every leaf from its schematic

Every input is needed. A missing or unreadable file, or a missing, unknown or unpaired marker,
stops the script with a message before anything is written.
"""

import csv
import dataclasses
import io
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
matplotlib.rcParams["axes.titlesize"] = 9
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import jbmeas  # noqa: E402

CONFIGS = ("signoff/jacbiquad.toml", "signoff/jb_otacm.toml")
CORNERS = ("tt", "ss", "ff", "ss_hot", "fs_hot")
# the corners of the noise budget's table
BUDGET_CORNERS = ("tt", "ss_hot")
MODES = (("wide", 1), ("narrow", 0))
TARGET_MHZ = {"wide": 20.0, "narrow": 10.0}
BAND = 0.04
SIMULATORS = ("icarus", "verilator")
LOOP_CODE = 8
# the two tones and their third-order products at 0.9 and 1.2 MHz
TWOTONE_MHZ = (0.6, 1.5)
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MARKER = re.compile(r"^<!-- (generated|end): ([\w-]+) -->$")
# signoff run folders under SIGNOFF_FOLDER
EXTRACTED = "jacbiquad/spec"
OTACM = "jb_otacm/spec"
SCHEMATIC = "schematic/spec"
SMALL = (5, 3.2)
TALL = (5, 4.2)


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    block: str
    origin: str
    figure: str
    unit: str
    about: str
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    corners: tuple = CORNERS
    at: dict = dataclasses.field(default_factory=dict)


def read_toml(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(root, name):
    """(rows, corners, benches) of a sign-off configuration and the file that it includes."""
    data = read_toml(root / name)
    parts = ([(data["include"], read_toml(root / data["include"]))] if "include" in data else []) + [(name, data)]
    block = pathlib.Path(name).name.split(".")[0]
    rows, corners, benches = [], [], {}
    # a row with no corners of its own is judged at every corner of its configuration
    own = tuple(corner["name"] for _, part in parts for corner in part.get("corner", []))
    for source, part in parts:
        origin = "specification" if source.endswith(".limits.toml") else "project"
        for spec in part.get("spec", []):
            try:
                rows.append(Row(name=spec["name"], block=block, origin=origin, figure=spec["figure"],
                                unit=spec["unit"], about=spec["about"], low=spec.get("min"), high=spec.get("max"),
                                stretch=spec.get("stretch", False), samples=spec.get("samples", 0),
                                statistic=spec.get("statistic", ""), corners=tuple(spec.get("corners", own)),
                                at=spec.get("at", {})))
            except KeyError as error:
                raise DatasheetError(f"{source}: a [[spec]] row has no {error}") from None
        corners += part.get("corner", [])
        benches.update({bench["name"]: bench for bench in part.get("bench", [])})
    return rows, corners, benches


# ------------------------------------------------------------------
# Values of a run
# ------------------------------------------------------------------

@dataclasses.dataclass
class Value:
    row: str
    corner: str
    conditions: dict
    sample: int | None
    note: str
    value: float
    unit: str

    @property
    def mode(self):
        return "narrow" if float(self.conditions.get("wide", 1)) == 0 else "wide"


def parse_where(where):
    """(corner, {condition: value}, sample or None, note) of a `where` such as
    `ss wide=1 sample 11` or `ss wide=1, sigma of 40 samples`."""
    place, _, note = where.partition(",")
    words = place.split()
    if not words or "=" in words[0]:
        raise ValueError(f"no corner in {where!r}")
    conditions, sample, rest = {}, None, words[1:]
    while rest:
        if rest[0] == "sample" and len(rest) > 1 and rest[1].isdigit():
            sample, rest = int(rest[1]), rest[2:]
        elif "=" in rest[0]:
            key, value = rest.pop(0).split("=", 1)
            conditions[key] = value
        else:
            raise ValueError(f"unreadable word {rest[0]!r} in {where!r}")
    return words[0], conditions, sample, note.strip()


def read_values(path):
    """Every judged value of a run's values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        reader = csv.reader(io.StringIO(path.read_text()))
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: the header is {header}, not {','.join(VALUE_COLUMNS)}")
        values = []
        for fields in reader:
            if not fields:
                continue
            where = f"{path}:{reader.line_num}"
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{where}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
            try:
                number = float(fields[2])
                place = parse_where(fields[1])
            except ValueError as error:
                raise DatasheetError(f"{where}: {error}") from None
            if not math.isfinite(number):
                raise DatasheetError(f"{where}: the value {fields[2]} is not finite")
            values.append(Value(fields[0], *place, number, fields[3]))
    except (csv.Error, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    return values


def check_values(values, rows, path):
    """Every value names a known row, at a known corner, in the row's unit."""
    known = {row.name: row for row in rows}
    for value in values:
        if value.row not in known:
            raise DatasheetError(f"{path} names the row {value.row}, which no configuration holds")
        if value.unit != known[value.row].unit:
            raise DatasheetError(f"{path}: {value.row} in {value.unit}, where its row says {known[value.row].unit}")
        if value.corner not in CORNERS:
            raise DatasheetError(f"{path}: {value.row} at the corner {value.corner}, none of {', '.join(CORNERS)}")


def read_log(path, *names):
    """{name: number} of the `name = number` lines of a command.log (the last of each name), with
    every name given present."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for key, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", path.read_text(errors="replace")):
        try:
            found[key] = float(value)
        except ValueError:
            continue
    lost = [name for name in names if name not in found]
    if lost:
        raise DatasheetError(f"{path} prints no {', '.join(lost)}")
    return found


def table(path, columns):
    try:
        return jbmeas.read_table(path, columns)
    except jbmeas.MeasureError as error:
        raise DatasheetError(str(error)) from None


def complex_file(path):
    try:
        frequency, (value,) = jbmeas.read_complex(path, 1)
    except jbmeas.MeasureError as error:
        raise DatasheetError(str(error)) from None
    return frequency, value


def read_params(path):
    """[(name, value text)] of the model's `.NAME(value)` overrides."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    params = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("//")[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"\.(\w+)\s*\((.*)\)\s*,?", text)
        if not match:
            raise DatasheetError(f"{path}:{number}: not a .NAME(value) line: {line[:60]!r}")
        params.append((match[1], match[2].strip()))
    if not params:
        raise DatasheetError(f"{path} holds no parameter")
    return params


# ------------------------------------------------------------------
# Judging a row
# ------------------------------------------------------------------

def worst(row, numbers):
    """The value nearest the row's limit, or with no limit the largest in magnitude."""
    if row.low is not None and row.high is not None:
        return min(numbers, key=lambda value: min(value - row.low, row.high - value))
    if row.low is not None:
        return min(numbers)
    if row.high is not None:
        return max(numbers)
    return max(numbers, key=abs)


def status(row, numbers):
    if not numbers:
        return "not run"
    if row.low is None and row.high is None:
        return "reported"
    met = all((row.low is None or value >= row.low) and (row.high is None or value <= row.high) for value in numbers)
    return ("met" if met else "missed") + " (stretch)" * row.stretch


def summary(row, values):
    """{min, typ, max, several, status} of one row in one run. min and max span every value at the
    row's corners, typ is the value at tt (the worst of several, with several set); the mismatch
    samples and a statistic over them are left to the mismatch table, and only judged here."""
    values = [value for value in values if value.row == row.name]
    corner = [value.value for value in values if value.sample is None and not value.note]
    judged = status(row, [value.value for value in values])
    if row.samples:
        return {"min": None, "typ": None, "max": None, "several": False, "status": judged, "mismatch": bool(values)}
    typical = [value.value for value in values if value.corner == "tt" and value.sample is None and not value.note]
    return {"min": min(corner) if corner else None, "max": max(corner) if corner else None,
            "typ": worst(row, typical) if typical else None, "several": len(typical) > 1,
            "status": judged, "mismatch": False}


def statistics(row, numbers):
    """(count, mean, sigma of a sample, worst) of some values."""
    array = np.array(numbers, dtype=float)
    sigma = float(array.std(ddof=1)) if len(array) > 1 else float("nan")
    return len(array), float(array.mean()), sigma, worst(row, numbers)


def sample_folders(spec, row):
    """{(mode, sample): command.log} of the row's mismatch runs, from the folder names of its bench."""
    bench = spec / row.figure.split(".")[0]
    if not bench.is_dir():
        raise DatasheetError(f"{bench} is missing")
    found = {}
    for folder in sorted(bench.glob("*_sample_*")):
        words = folder.name.split("_")
        corner, pairs = words[0], dict(zip(words[1:-2:2], words[2:-2:2]))
        if corner not in row.corners:
            continue
        wanted = all(float(pairs.get(key, 1 if key == "wide" else "nan")) in
                     [float(each) for each in (chosen if isinstance(chosen, list) else [chosen])]
                     for key, chosen in row.at.items())
        if wanted:
            mode = "narrow" if float(pairs.get("wide", 1)) == 0 else "wide"
            found[(mode, int(words[-1]))] = folder / "command.log"
    if not found:
        raise DatasheetError(f"no mismatch run of {row.name} under {bench}")
    return found


def mismatch_groups(spec, row, values):
    """{mode: (runs, [values])} of a row with samples. A row judged by a statistic keeps only that
    statistic in values.csv, so its values come from the runs' own logs, and their statistic must
    equal the judged one."""
    if not row.statistic:
        groups = {}
        for value in values:
            if value.row == row.name and value.sample is not None:
                runs, numbers = groups.setdefault(value.mode, (set(), []))
                runs.add(value.sample)
                numbers.append(value.value)
        return {mode: (len(runs), numbers) for mode, (runs, numbers) in groups.items()}
    name = row.figure.split(".", 1)[1]
    groups, every = {}, []
    for (mode, sample), log in sample_folders(spec, row).items():
        read_log(log, name)
        numbers = [float(word) for word in re.findall(rf"(?m)^{name} = (\S+)\s*$", log.read_text())]
        runs, kept = groups.setdefault(mode, (set(), []))
        runs.add(sample)
        kept.extend(numbers)
        every += numbers
    judged = [value.value for value in values if value.row == row.name]
    if row.statistic != "sigma" or len(judged) != 1:
        raise DatasheetError(f"{row.name}: expected one sigma in values.csv, found {len(judged)} values")
    if not math.isclose(statistics(row, every)[2], judged[0], rel_tol=1e-4):
        raise DatasheetError(f"{row.name}: the sigma of the sample logs, {statistics(row, every)[2]:.6g}, is not the "
                             f"judged {judged[0]:.6g}: the run folders and values.csv are of different runs")
    return {mode: (len(runs), numbers) for mode, (runs, numbers) in groups.items()}


# ------------------------------------------------------------------
# Reading every input
# ------------------------------------------------------------------

@dataclasses.dataclass
class Data:
    rows: list
    corners: list
    benches: dict
    runs: list
    mismatch: dict
    trim: dict
    search: dict
    noise: dict
    hd3: tuple
    budget: dict
    loops: dict
    model: dict
    twotone: dict


def read_rows(root):
    """(rows, corners, {block:bench: bench}) of every configuration."""
    rows, corners, benches = [], [], {}
    for name in CONFIGS:
        more, places, found = read_config(root, name)
        rows += more
        corners = corners or places
        block = pathlib.Path(name).name.split(".")[0]
        benches.update({f"{block}:{key}": bench for key, bench in found.items()})
    return rows, corners, benches


def read_trim(spec):
    """{corner: figures of its trim run}: each code's cutoff in both modes, and the chosen codes."""
    names = [f"{key}_{mode}{tail}" for mode, _ in MODES for key, tail in (("code", ""), ("fc", "_mhz"))]
    names += [f"fc_{mode}_code{code}_mhz" for mode, _ in MODES for code in range(16)]
    return {corner: read_log(spec / "trim" / corner / "command.log", *names) for corner in CORNERS}


def read_search(spec):
    """{(mode, code): (frequency, response)} of the trim run at tt."""
    return {(mode, code): complex_file(spec / "trim" / "tt" / f"search{wide}-{code}.txt")
            for mode, wide in MODES for code in range(16)}


def read_noise(spec):
    return {corner: (table(spec / "noise" / corner / "noise-density.txt", 2),
                     read_log(spec / "noise" / corner / "command.log", "noise_uvrms", "code")) for corner in CORNERS}


def read_budget(spec):
    """{corner: {group: percent of the noise power}} of the noise runs at BUDGET_CORNERS."""
    budget = {}
    for corner in BUDGET_CORNERS:
        path = spec / "noise" / corner / "command.log"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        shares = {name: float(value) for name, value in re.findall(r"(?m)^noise_share_(\w+)_pct = (\S+)$", path.read_text())}
        if not shares:
            raise DatasheetError(f"{path} holds no noise budget (noise_share_GROUP_pct)")
        if abs(sum(shares.values()) - 100) > 1:
            raise DatasheetError(f"{path}: the noise budget adds up to {sum(shares.values()):.2f}%, not 100%")
        budget[corner] = shares
    return budget


def read_hd3(spec):
    folder = spec / "hd3" / "tt_wide_1"
    try:
        wave = jbmeas.read_wave(folder / "hd3-wave.txt", 1)
    except jbmeas.MeasureError as error:
        raise DatasheetError(str(error)) from None
    return wave, read_log(folder / "command.log", "hd3_dbc", "code", "out_vppd")


def read_loops(spec):
    """{(ota, dm or cm): (frequency, loop gain)} at tt, wide, code LOOP_CODE, and under "log" the run's figures."""
    folder = spec / "ota" / "tt_wide_1"
    loops = {}
    for ota in (1, 2):
        for dm, kind in ((1, "dm"), (0, "cm")):
            frequency, voltage_ratio = complex_file(folder / f"tv-{LOOP_CODE}-{ota}-{dm}.txt")
            other, current_ratio = complex_file(folder / f"ti-{LOOP_CODE}-{ota}-{dm}.txt")
            if len(other) != len(frequency) or np.any(other != frequency):
                raise DatasheetError(f"{folder}: the two injections of OTA {ota}, {kind}, have other frequencies")
            loops[(ota, kind)] = (frequency, jbmeas.middlebrook(voltage_ratio, current_ratio))
    figures = ("pm_dm_deg", "pm_cm_deg", "fc_dm_mhz", "fc_cm_mhz")
    names = [f"ota{ota}_code{LOOP_CODE}_{each}" for ota in (1, 2) for each in figures]
    loops["log"] = read_log(folder / "command.log", *names)
    return loops


def read_model(spec):
    """({corner: (figures, parameters)}, {(simulator, mode): two-tone spectrum at tt}) of the model bench."""
    model, twotone = {}, {}
    for corner in CORNERS:
        folder = spec / "model" / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing: the model bench has not run at {corner}")
        names = []
        for mode, _ in MODES:
            names += [f"code_{mode}", f"transistor_fc_{mode}_mhz", f"model_f0_{mode}_mhz", f"model_q_{mode}",
                      f"model_gain_{mode}_db"]
            names += [f"{simulator}_{figure}" for simulator in SIMULATORS
                      for figure in (f"fc_{mode}_mhz", f"{mode}_fc_err_pct", f"{mode}_im3_dbc")]
        model[corner] = (read_log(folder / "command.log", *names), read_params(folder / "jb_filter_params.svh"))
    for simulator in SIMULATORS:
        for mode, _ in MODES:
            twotone[(simulator, mode)] = table(spec / "model" / "tt" / f"twotone-{simulator}-{mode}.txt", 2)
    return model, twotone


def load(signoff, root=ROOT):
    """Every input of the datasheet, or a DatasheetError naming the first that is missing."""
    signoff = pathlib.Path(signoff)
    rows, corners, benches = read_rows(root)
    spec = signoff / EXTRACTED
    extracted = read_values(spec / "values.csv") + read_values(signoff / OTACM / "values.csv")
    schematic = read_values(signoff / SCHEMATIC / "values.csv")
    for path, values in ((spec / "values.csv", extracted), (signoff / SCHEMATIC / "values.csv", schematic)):
        check_values(values, rows, path)
    mismatch = {row.name: mismatch_groups(spec, row, extracted) for row in rows if row.samples}
    model, twotone = read_model(spec)
    return Data(rows, corners, benches, [("schematic", schematic), ("extracted OTA", extracted)], mismatch,
                read_trim(spec), read_search(spec), read_noise(spec), read_hd3(spec), read_budget(spec), read_loops(spec),
                model, twotone)


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

def number(value, digits=5):
    return "-" if value is None else f"{value:.{digits}g}"


def limit(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f">= {row.low:g}"
    if row.high is not None:
        return f"<= {row.high:g}"
    return "none"


def markdown(header, lines):
    cells = [header, ["---"] * len(header)] + lines
    return "\n".join("| " + " | ".join(str(cell).replace("|", "/") for cell in line) + " |" for line in cells)


def conditions(row):
    """(corners, other conditions, samples) of a row, as table cells."""
    at = []
    for key, chosen in row.at.items():
        chosen = chosen if isinstance(chosen, list) else [chosen]
        at.append(f"{key} = " + " and ".join(f"{each:g}" for each in chosen))
    samples = f"{row.samples}" + (f", their {row.statistic}" if row.statistic else "") if row.samples else "none"
    return [", ".join(row.corners), ", ".join(at) or "defaults", samples]


def bench_text(data, row):
    bench = data.benches.get(f"{row.block}:{row.figure.split('.')[0]}")
    if bench is None:
        return "no bench of that name in the configuration"
    text = f"`{bench['deck']}`" if "deck" in bench else f"`{bench.get('command', '?')}`"
    return text + (f", then `{bench['post']}`" if "post" in bench else "")


def corners_block(data):
    lines = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
              corner.get("res", "typical"), corner.get("cap", "typical")] for corner in data.corners]
    return markdown(["corner", "process", "supply (V)", "temperature (C)", "resistors", "capacitors"], lines)


def sources_block(data):
    lines = [[f"`{row.name}`", f"`{row.figure}`", bench_text(data, row)] + conditions(row) +
             [("locked specification" if row.origin == "specification" else "project") + f" of {row.block}"]
             for row in data.rows]
    return markdown(["row", "figure", "printed by", "corners", "conditions", "mismatch samples", "row of"], lines)


def electrical_block(data):
    header = ["row", "parameter", "limit", "unit"]
    for label, _ in data.runs:
        header += [f"{label} min", f"{label} typ", f"{label} max", f"{label} status"]
    lines, several = [], False
    for row in data.rows:
        line = [f"`{row.name}`", row.about, limit(row), row.unit]
        for _, values in data.runs:
            if values is None:
                line += ["no run"] * 4
                continue
            found = summary(row, values)
            if found["mismatch"]:
                line += ["section 5"] * 3 + [found["status"]]
            elif found["status"] == "not run":
                line += ["not run"] * 4
            else:
                several |= found["several"]
                line += [number(found["min"]), number(found["typ"]) + " *" * found["several"], number(found["max"]),
                         found["status"]]
        lines.append(line)
    text = markdown(header, lines)
    if several:
        text += ("\n\nA typ marked * is the worst of several values at tt (one for each OTA, trim code, mode, ramp "
                 "or release that the row covers), worst in the row's own sense: the least for a lower limit, the "
                 "greatest for an upper one, the nearest either limit for a window.")
    return text


def mismatch_block(data):
    lines = []
    for row in data.rows:
        if not row.samples:
            continue
        groups = data.mismatch[row.name]
        for mode, _ in MODES:
            if mode not in groups:
                continue
            runs, numbers = groups[mode]
            count, mean, sigma, bad = statistics(row, numbers)
            lines.append([f"`{row.name}`", mode, runs, count, number(mean), number(sigma), number(bad), limit(row),
                          row.unit, "values.csv" if not row.statistic else "the runs' command.log"])
    return markdown(["row", "mode", "runs", "values", "mean", "sigma", "worst", "limit", "unit", "read from"], lines)


def trim_codes_block(data):
    parts = []
    for corner in CORNERS:
        log = data.trim[corner]
        chosen = {mode: int(log[f"code_{mode}"]) for mode, _ in MODES}
        parts.append(f"The table below gives the cutoff at every code at {corner}, where the search chose code "
                     f"{chosen['wide']} in wide mode and code {chosen['narrow']} in narrow mode.")
        lines = []
        for code in range(16):
            line = [code]
            for mode, _ in MODES:
                cell = number(log[f"fc_{mode}_code{code}_mhz"])
                line.append(f"**{cell}** (chosen)" if code == chosen[mode] else cell)
            lines.append(line)
        parts.append(markdown(["code", "wide cutoff (MHz)", "narrow cutoff (MHz)"], lines))
    return "\n\n".join(parts)


def trim_chosen_block(data):
    lines = []
    for corner in CORNERS:
        log = data.trim[corner]
        for mode, _ in MODES:
            fc = log[f"fc_{mode}_mhz"]
            off = 100 * (fc / TARGET_MHZ[mode] - 1)
            lines.append([corner, mode, int(log[f"code_{mode}"]), number(fc), f"{off:+.2f}",
                          "within" if abs(off) <= 100 * BAND else "outside"])
    return markdown(["corner", "mode", "code", "cutoff (MHz)", "off target (%)", "4% band"], lines)


def model_params_block(data):
    names = []
    for corner in CORNERS:
        names += [name for name, _ in data.model[corner][1] if name not in names]
    lines = []
    for name in names:
        line = [f"`{name}`"]
        for corner in CORNERS:
            given = dict(data.model[corner][1])
            line.append(f"`{given[name]}`" if name in given else "default")
        lines.append(line)
    return markdown(["parameter"] + list(CORNERS), lines)


def model_figures_block(data):
    lines = []
    for corner in CORNERS:
        log = data.model[corner][0]
        for mode, _ in MODES:
            lines.append([corner, mode, int(log[f"code_{mode}"]), number(log[f"model_f0_{mode}_mhz"]),
                          number(log[f"model_q_{mode}"], 4), number(log[f"model_gain_{mode}_db"], 4)])
    return markdown(["corner", "mode", "code", "f0 (MHz)", "Q", "DC gain (dB)"], lines)


def model_fc_block(data):
    lines = []
    for corner in CORNERS:
        log = data.model[corner][0]
        for mode, _ in MODES:
            for simulator in SIMULATORS:
                error = log[f"{simulator}_{mode}_fc_err_pct"]
                lines.append([corner, mode, simulator, int(log[f"code_{mode}"]),
                              number(log[f"transistor_fc_{mode}_mhz"]), number(log[f"{simulator}_fc_{mode}_mhz"]),
                              f"{error:+.2f}", number(log[f"{simulator}_{mode}_im3_dbc"], 4)])
    return markdown(["corner", "mode", "simulator", "code", "transistor cutoff (MHz)", "model cutoff (MHz)",
                     "error (%)", "IM3 (dBc)"], lines)


# the noise budget's groups, in the order of the table, with their words
GROUPS = (("ota1_pair", "OTA1 first pair"), ("ota1_load", "OTA1 first-stage PMOS loads"), ("ota1_rest", "OTA1, the rest"),
          ("ota2_pair", "OTA2 first pair"), ("ota2_load", "OTA2 first-stage PMOS loads"), ("ota2_rest", "OTA2, the rest"),
          ("r_in", "R_in"), ("r_q", "R_Q"), ("r2", "R2"), ("r3", "R3"), ("switches", "trim and mode switches"),
          ("bias", "bias"), ("source", "source and pin resistors"), ("network_rest", "network, the rest"),
          ("core_rest", "core, the rest"))


def noise_budget_block(data):
    known = {key for key, _ in GROUPS}
    for corner, shares in data.budget.items():
        if set(shares) - known:
            raise DatasheetError(f"the noise budget at {corner} names an unknown group: {', '.join(sorted(set(shares) - known))}")
    lines = []
    for key, words in GROUPS:
        if any(key in shares for shares in data.budget.values()):
            lines.append([words] + [f"{data.budget[corner].get(key, 0.0):.2f}" for corner in BUDGET_CORNERS])
    totals = [number(data.noise[corner][1]["noise_uvrms"], 4) for corner in BUDGET_CORNERS]
    lines.append(["**integrated noise (uVrms)**"] + totals)
    return markdown(["group"] + [f"{corner} (% of the power)" for corner in BUDGET_CORNERS], lines)


def figure(name, alt, caption):
    return f"![{alt}](plots/{name}.png)\n\n{caption}"


def codes_figure(data):
    tt = data.trim["tt"]
    return figure("ds_codes", "Response over the 16 trim codes",
                  f"Differential response at every trim code, wide mode above and narrow mode below, the chosen "
                  f"codes ({int(tt['code_wide'])} wide, {int(tt['code_narrow'])} narrow) in black. Trim bench at tt, "
                  f"extracted-OTA sign-off run.")


def cutoff_corners_figure(data):
    return figure("ds_cutoff_corners", "Cutoff against trim code at each corner",
                  f"Cutoff against trim code at {', '.join(CORNERS)} in each mode, the chosen code of each corner "
                  "ringed, the 4% band shaded. Trim bench, extracted-OTA sign-off run.")


def noise_figure(data):
    noise = ", ".join(f"{number(data.noise[corner][1]['noise_uvrms'], 4)} uVrms at {corner} (code "
                      f"{int(data.noise[corner][1]['code'])})" for corner in CORNERS)
    return figure("ds_noise", "Output noise density",
                  f"Differential output noise density in wide mode at the corner's chosen code, {noise} from 1 kHz "
                  f"to 20 MHz. Noise bench at {', '.join(CORNERS)}, extracted-OTA sign-off run.")


def hd3_figure(data):
    hd3 = data.hd3[1]
    return figure("ds_hd3", "Output spectrum at 1 MHz",
                  f"Spectrum of the last microsecond of the output, 1 MHz at {number(hd3['out_vppd'], 3)} Vppd, code "
                  f"{int(hd3['code'])}, with HD3 at {number(hd3['hd3_dbc'], 4)} dBc. HD3 bench at tt, wide mode, "
                  f"extracted-OTA sign-off run.")


def loops_figure(data):
    loop = data.loops["log"]
    margins = ", ".join(f"OTA{ota} {kind.upper()} {number(loop[f'ota{ota}_code{LOOP_CODE}_pm_{kind}_deg'], 3)} deg at "
                        f"{number(loop[f'ota{ota}_code{LOOP_CODE}_fc_{kind}_mhz'], 4)} MHz"
                        for kind in ("dm", "cm") for ota in (1, 2))
    return figure("ds_loops", "Loop gains of the two OTAs",
                  f"Loop gain of each OTA's differential (DM) and common-mode (CM) loop by Tian's probe in the closed "
                  f"filter, magnitude above and phase below. The least phase margins are {margins}. OTA bench at tt, "
                  f"wide mode, code {LOOP_CODE}, extracted-OTA sign-off run.")


def twotone_figure(data):
    return figure("ds_model_twotone", "Two-tone spectra of the model",
                  f"Output spectrum of the model's 1.2 ms two-tone record at 1.0 and 1.1 MHz from {TWOTONE_MHZ[0]:g} to "
                  f"{TWOTONE_MHZ[1]:g} MHz, which holds the tones and their third-order products at 0.9 and 1.2 MHz, "
                  f"wide mode above and narrow mode below, on each simulator. Model bench at tt, at the transistors' "
                  f"chosen codes of the extracted-OTA sign-off run.")


# every generated block, by its marker name, in the document's order
BLOCKS = {"corners": corners_block, "sources": sources_block, "electrical": electrical_block,
          "mismatch": mismatch_block, "trim_codes": trim_codes_block, "trim_chosen": trim_chosen_block,
          "noise_budget": noise_budget_block,
          "fig_codes": codes_figure, "fig_cutoff_corners": cutoff_corners_figure, "fig_noise": noise_figure,
          "fig_hd3": hd3_figure, "fig_loops": loops_figure, "model_params": model_params_block,
          "model_figures": model_figures_block, "model_fc": model_fc_block, "fig_model_twotone": twotone_figure}


def blocks(data):
    """{marker name: text} of every generated block."""
    return {name: make(data) for name, make in BLOCKS.items()}


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def plot_codes(data, path):
    figure, axes = plt.subplots(2, 1, figsize=TALL, dpi=110, sharex=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 16))
    for axis, (mode, _) in zip(axes, MODES):
        chosen = int(data.trim["tt"][f"code_{mode}"])
        for code in range(16):
            frequency, gain = data.search[(mode, code)]
            if code == chosen:
                style = {"color": "black", "linewidth": 1.6, "zorder": 3, "label": f"code {chosen}"}
            else:
                style = {"color": colours[code], "linewidth": 0.8}
            axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), **style)
        axis.set(ylabel="gain (dB)", ylim=(-40, 5), title=f"{mode} mode, codes 0 (right) to 15 (left), tt")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8, loc="lower left")
    axes[-1].set_xlabel("frequency (Hz)")
    save(figure, path)


def plot_cutoff_corners(data, path):
    figure, axes = plt.subplots(2, 1, figsize=TALL, dpi=110, sharex=True)
    codes = np.arange(16)
    for axis, (mode, _) in zip(axes, MODES):
        target = TARGET_MHZ[mode]
        axis.axhspan(target * (1 - BAND), target * (1 + BAND), color="0.85", label="4% band")
        for corner in CORNERS:
            log = data.trim[corner]
            line, = axis.plot(codes, [log[f"fc_{mode}_code{code}_mhz"] for code in codes], "o-", markersize=2.5,
                              linewidth=0.9, label=corner)
            axis.plot(log[f"code_{mode}"], log[f"fc_{mode}_mhz"], "o", markersize=8, markerfacecolor="none",
                      color=line.get_color())
        axis.set(ylabel="cutoff (MHz)", title=f"{mode} mode")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, ncol=3)
    axes[-1].set(xlabel="trim code", xticks=codes)
    save(figure, path)


def plot_noise(data, path):
    figure, axis = plt.subplots(figsize=SMALL, dpi=110)
    for corner in CORNERS:
        density, log = data.noise[corner]
        axis.loglog(density[:, 0], density[:, 1] * 1e9, label=f"{corner}: {log['noise_uvrms']:.1f} uVrms")
    axis.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)", title="Differential output noise, wide mode")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def plot_hd3(data, path):
    (time, (output,)), log = data.hd3
    grid = np.linspace(time[-1] - 1e-6, time[-1], 4096, endpoint=False)
    values = np.interp(grid, time, output)
    amplitude = 2 * np.abs(np.fft.rfft(values)) / len(values)
    frequency = np.fft.rfftfreq(len(values), grid[1] - grid[0])
    figure, axis = plt.subplots(figsize=SMALL, dpi=110)
    bins = slice(1, 16)
    level = 20 * np.log10(amplitude[bins] / amplitude.max() + 1e-12)
    axis.vlines(frequency[bins] / 1e6, -140, level, linewidth=1.2)
    axis.plot(frequency[bins] / 1e6, level, "o", markersize=3)
    axis.set(xlabel="frequency (MHz)", ylabel="dBc", ylim=(-140, 5),
             title=f"Output spectrum, 1 MHz at 0.8 Vppd, tt, wide: HD3 {log['hd3_dbc']:.1f} dBc")
    axis.grid(True, alpha=0.3)
    save(figure, path)


def plot_loops(data, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=TALL, dpi=110, sharex=True)
    for kind in ("dm", "cm"):
        for ota in (1, 2):
            frequency, loop = data.loops[(ota, kind)]
            crossover = data.loops["log"][f"ota{ota}_code{LOOP_CODE}_fc_{kind}_mhz"] * 1e6
            phase = np.degrees(np.unwrap(np.angle(loop)))
            # the turn that puts the crossover's phase in (-360, 0], as the margin reads it
            phase -= 360 * math.ceil(float(np.interp(math.log(crossover), np.log(frequency), phase)) / 360)
            label = f"OTA{ota} {kind.upper()}"
            top.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=label)
            bottom.semilogx(frequency, phase, label=label)
    top.axhline(0, color="black", linewidth=0.6)
    bottom.axhline(-180, color="black", linewidth=0.6)
    top.set(ylabel="loop gain (dB)", title=f"Loop gains by Tian's probe, tt, wide, code {LOOP_CODE}")
    bottom.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=7, ncol=2)
    save(figure, path)


def plot_model_twotone(data, path):
    figure, axes = plt.subplots(2, 1, figsize=TALL, dpi=110, sharex=True)
    for axis, (mode, _) in zip(axes, MODES):
        for simulator, style in zip(SIMULATORS, ("-", "--")):
            record = data.twotone[(simulator, mode)]
            axis.plot(record[:, 0] / 1e6, 20 * np.log10(np.abs(record[:, 1]) + 1e-12), style, linewidth=0.8,
                      label=simulator)
        axis.set(ylabel="output (dBV)", ylim=(-200, 10), xlim=TWOTONE_MHZ, title=f"{mode} mode, tt")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    axes[-1].set_xlabel("frequency (MHz)")
    save(figure, path)


PLOTS = {"ds_codes": plot_codes, "ds_cutoff_corners": plot_cutoff_corners, "ds_noise": plot_noise,
         "ds_hd3": plot_hd3, "ds_loops": plot_loops, "ds_model_twotone": plot_model_twotone}


# ------------------------------------------------------------------
# The document
# ------------------------------------------------------------------

def markers(text, names):
    """{name: (start line, end line)} of the generated blocks, each name given exactly once and no other."""
    lines = text.split("\n")
    found, open_name = {}, None
    for index, line in enumerate(lines):
        match = MARKER.match(line.strip())
        if not match:
            if line.strip().startswith("<!-- generated") or line.strip().startswith("<!-- end"):
                raise DatasheetError(f"line {index + 1}: unreadable marker {line.strip()!r}")
            continue
        kind, name = match.groups()
        if kind == "generated":
            if open_name is not None:
                raise DatasheetError(f"line {index + 1}: the block {name} starts inside the block {open_name}")
            if name in found:
                raise DatasheetError(f"line {index + 1}: a second block {name}")
            if name not in names:
                raise DatasheetError(f"line {index + 1}: the block {name} is none that the generator writes")
            open_name, start = name, index
        else:
            if open_name != name:
                raise DatasheetError(f"line {index + 1}: the end of {name} closes no open block {name}")
            found[name], open_name = (start, index), None
    if open_name is not None:
        raise DatasheetError(f"the block {open_name} has no line <!-- end: {open_name} -->")
    lost = [name for name in names if name not in found]
    if lost:
        raise DatasheetError("no marker <!-- generated: NAME --> for " + ", ".join(lost))
    return found


def rewrite(text, generated):
    """The document with the text between each pair of markers replaced by its block."""
    places = markers(text, generated)
    lines = text.split("\n")
    for name, (start, end) in sorted(places.items(), key=lambda item: -item[1][0]):
        lines[start + 1:end] = generated[name].rstrip("\n").split("\n")
    return "\n".join(lines)


def check_pictures(text, folder, drawn=()):
    """Every picture that the document shows is there, or is one that this script draws."""
    for name in re.findall(r"!\[[^\]]*\]\(([^)]+)\)", text):
        if name not in drawn and not (folder / name).is_file():
            raise DatasheetError(f"the picture {folder / name} is missing")


def build(signoff, doc, root=ROOT):
    """Rewrite DOC/datasheet.md and DOC/plots/ds_*.png from the runs under SIGNOFF; the paths written."""
    doc = pathlib.Path(doc)
    path = doc / "datasheet.md"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text()
    markers(text, BLOCKS)
    data = load(signoff, root)
    new = rewrite(text, blocks(data))
    check_pictures(new, doc, {f"plots/{name}.png" for name in PLOTS})
    (doc / "plots").mkdir(parents=True, exist_ok=True)
    written = []
    for name, draw in PLOTS.items():
        written.append(doc / "plots" / f"{name}.png")
        draw(data, written[-1])
    path.write_text(new)
    return [path] + written


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    try:
        for path in build(argv[1], argv[2]):
            print(path)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
