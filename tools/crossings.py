# ------------------------------------------------------------------
# crossings.py  Writes the crossings table from a sign-off run
# ------------------------------------------------------------------
"""python3 tools/crossings.py SPEC_FOLDER OUT.md [CONFIG]

Reads values.csv of `signoff sim CONFIG ...` (CONFIG benches/crossings.toml, the run that
`make crossings` makes, or benches/ranges.toml, that of `make ranges`) and the rows of the
configuration, and writes a table of the worst figure of each row at each of CONFIG's corners,
with the row's limit and whether it holds there.
"""

import csv
import datetime
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/jacbiquad.limits.toml", "signoff/jacbiquad.toml")
# each configuration of extra corners: its title, the target that runs it, and what its corners are
KINDS = {
    "benches/crossings.toml": ("jacbiquad at the crossings", "make crossings", "crossing",
                               "The crossings are corners that the specification's ranges allow beyond the five locked ones.\n"
                               "Each bench ran once at each of them, outside CI."),
    "benches/ranges.toml": ("jacbiquad over the specification's ranges", "make ranges", "corner",
                            "Every process corner of the kit (the skewed sf and fs too), each with R and C both low and both\n"
                            "high, at both ends of the supply and the temperature range and in both modes: the ota bench ran\n"
                            "once at each, outside CI."),
}



def configuration(extra="benches/crossings.toml"):
    """(rows by name, crossings as {name: corner}, cells as {name: layout}): the rows of every
    file, the corners that `extra` (benches/crossings.toml or benches/ranges.toml) adds to the
    locked ones, and the blocks with the layout each is simulated from ("" for its schematic)."""
    rows, corners, cells = {}, {}, {}
    for name in CONFIGS + (extra,):
        data = tomllib.loads((ROOT / name).read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
        for cell in data.get("library", {}).get("cells", []):
            cells.setdefault(cell, "")
        for cell in data.get("cell", []):
            cells[cell["name"]] = cell.get("layout", "")
        if name == extra:
            corners = {corner["name"]: corner for corner in data.get("corner", [])}
    return rows, corners, cells


def netlists(cells):
    """One sentence: which blocks ran extracted and which from their schematics."""
    drawn = sorted(name for name, layout in cells.items() if layout)
    schematic = sorted(name for name, layout in cells.items() if not layout)
    if not drawn:
        return "Every figure comes from the schematics."
    text = f"{', '.join(drawn)} ran as {'its' if len(drawn) == 1 else 'their'} extracted layout (capacitance only)"
    if schematic:
        text += f"; {', '.join(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}"
    return text + "."


def margin(row, value):
    """Distance from the nearer limit, negative when outside it."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else 0.0


def parsed(where):
    """(corner, {key: value as text}) of a run's `where` in values.csv, "corner key=value ..."."""
    corner, *words = where.split()
    return corner, dict(word.split("=", 1) for word in words if "=" in word)


def in_row(row, where):
    """Whether a run's settings (the `where` of values.csv, "corner key=value ...") are among those
    that the row names in its `at`: a run that --at widened beyond them (make ranges runs both
    modes) is not a figure of that row."""
    _, settings = parsed(where)
    for key, allowed in row.get("at", {}).items():
        allowed = allowed if isinstance(allowed, list) else [allowed]
        if key in settings and float(settings[key]) not in [float(value) for value in allowed]:
            return False
    return True


def swept(corner, settings, key):
    """The values of `key` that a corner ran at: those --at set (make ranges sweeps supply and
    temperature), else the corner's own."""
    values = sorted(settings.get(key, ()))
    if not values:
        return f"{corner[key]:g}"
    return " and ".join(f"{value:g}" for value in values)


def sweeps(wheres):
    """{corner: {key: values}} of supply and temperature from the runs' settings (the `where` of
    values.csv): the values that --at set, for a key that no run of the corner left at its own
    value. A row's own setting (ota_gain_low_supply's 1.62 V) then does not stand for the
    corner's supply where its other runs kept the corner's own."""
    found, own = {}, set()
    for where in wheres:
        corner, given = parsed(where)
        for key in ("vdd", "temp"):
            if key in given:
                found.setdefault(corner, {}).setdefault(key, set()).add(float(given[key]))
            else:
                own.add((corner, key))
    return {corner: {key: values for key, values in keys.items() if (corner, key) not in own}
            for corner, keys in found.items()}


def named(row, corner):
    """Whether a row is judged at the corner: a row that names its corners is judged there alone."""
    return corner in row.get("corners", [corner])


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    return "reported"


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    spec, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    extra = argv[3] if len(argv) == 4 else "benches/crossings.toml"
    if extra not in KINDS:
        raise SystemExit(f"crossings: {extra} is none of {', '.join(KINDS)}")
    title, target, kind, intro = KINDS[extra]
    values = spec / "values.csv"
    if not values.exists():
        raise SystemExit(f"crossings: {values} is missing; run `{target}`")
    rows, corners, cells = configuration(extra)
    worst = {}
    with values.open() as handle:
        entries = list(csv.DictReader(handle))
    settings = sweeps(entry["where"] for entry in entries)
    elsewhere = set()
    for entry in entries:
        corner = entry["where"].split()[0]
        row = rows.get(entry["row"])
        if corner not in corners or row is None or row.get("stretch") or row.get("samples"):
            continue
        if not in_row(row, entry["where"]):
            continue
        if not named(row, corner):
            elsewhere.add((entry["row"], corner))
            continue
        try:
            value = float(entry["value"])
        except ValueError:
            raise SystemExit(f"crossings: {values}: {entry['row']} at {entry['where']} has no number: {entry['value']!r}")
        key = (entry["row"], corner)
        if key not in worst or margin(row, value) < margin(row, worst[key][0]):
            worst[key] = (value, entry["where"])
    if not worst:
        raise SystemExit(f"crossings: {values} holds no figure at a {kind}")
    names = [name for name in corners if any(key[1] == name for key in worst)]
    lines = [
        f"# {title}",
        "",
        f"Generated by `{target}` (tools/crossings.py) on {datetime.date.today().isoformat()} from",
        f"`{values}`. {netlists(cells)} Do not edit this file by hand.",
        "",
        intro,
        f"The table below gives, for each row, its limit and the worst figure at each {kind}, with the",
        "settings where it fell; a figure outside its limit is marked **missed**. A row is judged only in",
        "the settings that it names itself (the UGF and DC-gain rows in wide mode), and a row that names",
        f"its {kind}s only there (a dash elsewhere).",
        "",
        f"| {kind} | process | supply (V) | temperature (C) | R and C |",
        "|---|---|---|---|---|",
    ]
    for name in names:
        corner = corners[name]
        supply, temperature = (swept(corner, settings.get(name, {}), key) for key in ("vdd", "temp"))
        lines.append(f"| {name} | {corner['process']} | {supply} | {temperature} | {corner.get('res', 'typical')} |")
    lines += ["", "| row | unit | limit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    for row_name, row in rows.items():
        cells = []
        for name in names:
            if (row_name, name) in elsewhere:
                cells.append("-")
                continue
            if (row_name, name) not in worst:
                cells.append("not run")
                continue
            value, where = worst[(row_name, name)]
            extra = where[len(name):].strip()
            mark = " **missed**" if margin(row, value) < 0 else ""
            cells.append(f"{value:.4g}{mark}" + (f" ({extra})" if extra else ""))
        if any(cell not in ("not run", "-") for cell in cells):
            lines.append(f"| {row_name} | {row.get('unit', '')} | {limit(row)} | " + " | ".join(cells) + " |")
    out.write_text("\n".join(lines) + "\n")
    print(out)


if __name__ == "__main__":
    main(sys.argv)
