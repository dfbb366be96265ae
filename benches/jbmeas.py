# ------------------------------------------------------------------
# jbmeas.py  Measurements behind the jacbiquad benches
# ------------------------------------------------------------------
"""Tone amplitudes, loop gains, cutoffs and trim choice, from what the ngspice decks write.

As a post script: `python3 benches/jbmeas.py func` reads the files that the deck wrote in
$SIGNOFF_DIR and prints its figures as `name = value`.
"""

import math
import os
import pathlib
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

def read_table(path, columns):
    """Numbers of an ngspice wrdata file: one row a point, `columns` numbers a row."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {columns} finite numbers, got {line[:60]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    return np.array(rows)


def read_complex(path, vectors):
    """Frequency and complex vectors of an ngspice wrdata file of an AC run.

    wrdata writes, for each vector, its scale and its real and imaginary parts.
    """
    table = read_table(path, 3 * vectors)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency does not rise")
    return frequency, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]


def read_wave(path, vectors):
    """Time and real vectors of an ngspice wrdata file of a transient run."""
    table = read_table(path, 2 * vectors)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: the time does not rise")
    return time, [table[:, 2 * k + 1] for k in range(vectors)]


# ------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------

def tone(time, value, frequency, start, stop):
    """Complex amplitude (peak) of one tone, by the product integrals over [start, stop].

    The window must hold whole periods of the tone, so every other harmonic of the
    window's own period integrates to zero.
    """
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"the window {start:g}..{stop:g} s holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    if time[0] > start * (1 + 1e-9) or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the record {time[0]:g}..{time[-1]:g} s does not cover the window {start:g}..{stop:g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    points = np.interp(grid, time, value)
    steps = np.diff(grid)
    if steps.max() > 1 / (20 * frequency):
        raise MeasureError(f"a time step of {steps.max():g} s is too coarse for {frequency:g} Hz")
    phasor = points * np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.sum((phasor[1:] + phasor[:-1]) / 2 * steps) / (stop - start)


def sampled_response(impulse, sample_hz, frequency):
    """Frequency response of a sampled system from its impulse response (the DTFT at each frequency)."""
    impulse = np.asarray(impulse, dtype=float)
    if impulse.size < 2 or not np.all(np.isfinite(impulse)):
        raise MeasureError("the impulse response is empty or not finite")
    if np.any(np.asarray(frequency) >= sample_hz / 2):
        raise MeasureError(f"a frequency reaches half the sample rate, {sample_hz / 2:g} Hz")
    if abs(impulse[-1]) > 1e-9 * np.abs(impulse).max():
        raise MeasureError("the impulse response has not died away by the end of its record")
    steps = np.arange(impulse.size)
    return np.array([np.sum(impulse * np.exp(-2j * np.pi * each * steps / sample_hz)) for each in frequency])


def two_tone(record, sample_hz, first, second):
    """(peak amplitude of each tone, of each third-order product 2f1-f2 and 2f2-f1, and the spectrum
    as frequencies and peak amplitudes) of a record that holds whole periods of both tones."""
    record = np.asarray(record, dtype=float)
    if record.size < 16 or not np.all(np.isfinite(record)):
        raise MeasureError("the two-tone record is empty or not finite")
    resolution = sample_hz / record.size
    bins = []
    for each in (first, second, 2 * first - second, 2 * second - first):
        index = each / resolution
        if abs(index - round(index)) > 1e-6 or not 0 < round(index) < record.size // 2:
            raise MeasureError(f"{each:g} Hz is not a bin of a {record.size}-sample record at {sample_hz:g} Hz")
        bins.append(int(round(index)))
    amplitude = 2 * np.abs(np.fft.rfft(record)) / record.size
    frequency = np.arange(amplitude.size) * resolution
    return amplitude[bins[:2]], amplitude[bins[2:]], (frequency, amplitude)


def odd_transfer(drive, response, span):
    """(linear gain a1, cubic a3, least saturated level) of a static transfer curve: a cubic fitted
    where the response lies within +-span, and the smaller of its two extremes."""
    drive, response = np.asarray(drive, dtype=float), np.asarray(response, dtype=float)
    inside = np.abs(response) <= span
    if inside.sum() < 8 or response.max() <= span or response.min() >= -span:
        raise MeasureError(f"the transfer curve does not pass through +-{span:g} on both sides")
    cubic, _, linear, _ = np.polyfit(drive[inside], response[inside], 3)
    return linear, cubic, min(response.max(), -response.min())


def printed(log, name):
    """The one value that a run printed as `name = value`."""
    values = re.findall(rf"(?m)^{name} = (\S+)", log)
    if len(values) != 1:
        raise MeasureError(f"the run printed {len(values)} values of {name}, not one")
    return float(values[0])


def require_true_operating_point(log, where):
    """ngspice falls back to a transient when Newton's method fails; the state that it reaches can
    leave a self-biased loop off, and .noise then drops every MOS noise source."""
    if "Transient op started" in log:
        raise MeasureError(f"{where}: the operating point converged only by ngspice's transient fallback")


def db(value):
    return 20 * math.log10(abs(value))


# ------------------------------------------------------------------
# Loops and responses
# ------------------------------------------------------------------

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the two injections of Tian's probe (Middlebrook's combination).

    voltage_ratio = -v(driver side) / v(load side), with the series voltage source driven;
    current_ratio = i(into the driver side) / i(into the load side), with the shunt current
    source driven into the load side and its current split between the two.
    """
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossings(frequency, magnitude, level):
    """Every frequency at which the magnitude passes through level, rising or falling, each by a
    quadratic through the three nearest points in log-log."""
    above = magnitude >= level
    found = []
    for k in np.flatnonzero(above[:-1] != above[1:]) + 1:
        low, high = math.log(frequency[k - 1]), math.log(frequency[k])
        near = slice(max(k - 2, 0), k + 1) if k + 1 >= len(frequency) or k < 2 else slice(k - 1, k + 2)
        curve = np.polyfit(np.log(frequency[near]), np.log(magnitude[near]) - math.log(level), min(2, len(frequency[near]) - 1))
        roots = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-12 and low - 1e-12 <= root.real <= high + 1e-12]
        if roots:
            found.append(math.exp(roots[0]))
        else:
            share = (math.log(magnitude[k - 1]) - math.log(level)) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
            found.append(math.exp(low + share * (high - low)))
    return found


def crossing(frequency, magnitude, level, last=False):
    """Frequency at which a falling magnitude crosses level (the first such crossing, or the last)."""
    if magnitude[0] < level:
        raise MeasureError(f"the magnitude starts at {magnitude[0]:.4g}, under {level:.4g}")
    found = crossings(frequency, magnitude, level)
    falls = found[0::2]
    if not falls:
        raise MeasureError(f"the magnitude never falls under {level:.4g} up to {frequency[-1]:g} Hz")
    return falls[-1] if last else falls[0]


def loop_margin(frequency, loop):
    """(crossover in Hz, least phase margin in degrees, low-frequency gain in dB, number of 0 dB
    crossings) of a loop gain.

    The margin is taken at every crossing of 0 dB, rising or falling, and the least one counts; the
    crossover named is the last fall. Each phase is read in (-360, 0] degrees: OTA1's loop holds the
    filter's own integrators and starts near 180 degrees, so an unwrapped phase from the lowest
    frequency would read a full turn off.
    """
    magnitude = np.abs(loop)
    crossover = crossing(frequency, magnitude, 1.0, last=True)
    phase = np.unwrap(np.angle(loop))
    margins = []
    for each in crossings(frequency, magnitude, 1.0):
        index = min(max(np.searchsorted(frequency, each), 1), len(frequency) - 1)
        pair = slice(index - 1, index + 1)
        at = math.degrees(float(np.interp(math.log(each), np.log(frequency[pair]), phase[pair])))
        margins.append(180 + -((-at) % 360.0))
    return crossover, min(margins), db(abs(loop[0])), len(margins)


def cutoff(frequency, response):
    """Half-power (-3.01 dB) frequency against the response at the lowest frequency."""
    magnitude = np.abs(response)
    return crossing(frequency, magnitude / magnitude[0], math.sqrt(0.5))


def best_code(cutoffs, target):
    """The code whose cutoff lies nearest the target, by ratio; ties go to the lower code."""
    if not cutoffs:
        raise MeasureError("no code was simulated")
    return min(sorted(cutoffs), key=lambda code: abs(math.log(cutoffs[code] / target)))


# ------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------

def func_figures(folder, window=1e-6):
    """pass_db and stop_db of the func deck's record: source and output, two tones, last microsecond."""
    time, (source, output) = read_wave(folder / "func_wave.txt", 2)
    start, stop = time[-1] - window, time[-1]
    gains = {}
    for frequency in (1e6, 100e6):
        drive = tone(time, source, frequency, start, stop)
        if abs(drive) < 1e-6:
            raise MeasureError(f"the source holds no tone at {frequency:g} Hz")
        gains[frequency] = tone(time, output, frequency, start, stop) / drive
    return {"pass_db": db(gains[1e6]), "stop_db": db(gains[1e6]) - db(gains[100e6])}


def hd3_figure(time, output, fundamental, start, stop):
    first = tone(time, output, fundamental, start, stop)
    third = tone(time, output, 3 * fundamental, start, stop)
    return db(third) - db(first), 2 * abs(first)


CODES = (0, 8, 15)
OTA_DEVICES = ("m.xcore.xota1.", "m.xcore.xota2.")


def headroom(log, skip=frozenset()):
    """Least Vds - Vdsat (V) over the closed filter's OTA and CMFB devices, from ngspice's
    `show m : vds vdsat` tables, in magnitudes: an extracted transistor may have its drain and
    source the other way round, so its Vds reads negative. ngspice cuts device names to 21
    characters, enough to tell the OTAs' devices from the others. Names in
    `skip` (cut the same way: the drawn block's dummies, drain tied to source) are left out."""
    margins, names = [], []
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif words[0] in ("vds", "vdsat") and names:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"an unreadable row of the device table: {line.strip()[:80]!r}") from None
            if len(values) != len(names):
                raise MeasureError(f"the device table's row {words[0]} has {len(values)} values for {len(names)} devices")
            if words[0] == "vds":
                drains = values
            else:
                margins += [abs(vds) - abs(vdsat) for name, vds, vdsat in zip(names, drains, values)
                            if name.startswith(OTA_DEVICES) and name not in skip]
                names = []
    if not margins:
        raise MeasureError("the log holds no Vds and Vdsat of the OTAs' devices")
    return min(margins)


def subckt_blocks(paths):
    """{name: (header, body)} of every .subckt in the given netlists, continuation lines joined;
    the first file that defines a name wins. A missing file fails."""
    found = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.exists():
            raise MeasureError(f"{path} is missing")
        text = re.sub(r"\n\+", " ", path.read_text())
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)(.*?)^\.ends\b", text):
            found.setdefault(match[1].lower(), (match[2], match[3]))
    return found


def subcircuits(paths):
    """{name: [(instance, cell, nodes), ...]} of the X lines of every .subckt in the given netlists;
    the first file that defines a name wins."""
    found = {}
    for name, (_, body) in subckt_blocks(paths).items():
        instances = []
        for line in body.splitlines():
            words = [word for word in line.split() if "=" not in word]
            if len(words) >= 2 and words[0][0] in "Xx":
                instances.append((words[0].lower(), words[-1].lower(), [word.lower() for word in words[1:-1]]))
        found[name] = instances
    return found


def ota_devices(paths, prefixes, top="jb_otacm", dummies=False, channel_on=None):
    """ngspice names (m.PREFIX.x...msky130_fd_pr__...) of every transistor inside each OTA instance
    PREFIX, whose cell is `top`, found by walking the subcircuits of the netlists given (the
    schematic's hierarchy or the extracted block's flat list). A transistor whose drain is its
    source is a dummy of the drawn block: it is left out, or with dummies=True the only kind given.
    With channel_on a net's name, only the transistors with a drain or source on a net of that name
    in their own cell (in both netlists the error amplifier's output devices, on `cmc`)."""
    cells = subcircuits(paths)
    if top not in cells:
        raise MeasureError(f"no .subckt {top} in {', '.join(map(str, paths))}")

    def walk(cell, path):
        for instance, child, nodes in cells[cell]:
            if child in cells:
                yield from walk(child, f"{path}.{instance}")
            elif re.match(r"sky130_fd_pr__[np]fet", child) and (len(nodes) >= 3 and nodes[0] == nodes[2]) == dummies:
                if channel_on is None or channel_on in (nodes[0], nodes[2]):
                    yield f"m.{path}.{instance}.m{child}"

    devices = [device for prefix in prefixes for device in walk(top, prefix.lower())]
    if not devices and not dummies:
        raise MeasureError(f"no transistor inside {top}" + (f" on {channel_on}" if channel_on else ""))
    return devices


def ota_node(paths, prefix, net, top="jb_otacm"):
    """ngspice name of the net `net` (a path below `top`, such as "xota.t3") inside the OTA instance
    PREFIX. The schematic keeps the hierarchy; the extracted block is flat, and its extraction names
    that net with the levels joined by underscores (xota_t3)."""
    cells = subcircuits(paths)
    if top not in cells:
        raise MeasureError(f"no .subckt {top} in {', '.join(map(str, paths))}")
    flat = net.replace(".", "_")
    if any(flat in nodes for _, _, nodes in cells[top]):
        return f"{prefix}.{flat}"
    instance, _, rest = net.partition(".")
    children = {name: child for name, child, _ in cells[top]}
    child = children.get(instance)
    if rest and child in cells and any(rest in nodes for _, _, nodes in cells[child]):
        return f"{prefix}.{net}"
    raise MeasureError(f"no net {net} inside {top}")


def swing_headroom(log, devices):
    """(least Vds - Vdsat in V, its device) over the headroom_N values that the hd3 run printed,
    one for each device in order."""
    values = dict(re.findall(r"(?m)^headroom_(\d+) = (\S+)", log))
    if len(values) != len(devices):
        raise MeasureError(f"the run printed the headroom of {len(values)} of {len(devices)} devices")
    try:
        margins = [(float(values[str(index)]), device) for index, device in enumerate(devices)]
    except (KeyError, ValueError) as error:
        raise MeasureError(f"an unreadable headroom value: {error}") from None
    if not all(math.isfinite(margin) for margin, _ in margins):
        raise MeasureError("a headroom value is not finite")
    return min(margins)


def ota_figures(folder, log_name, skip=frozenset(), open_loop=True):
    """Each loop's margin per OTA and code, from the ota deck's files, with open_loop the open-loop
    gain and UGF from the openloop deck's; and the headroom of the closed filter's operating point,
    from its log (whose operating point the caller, jbsearch.simulate, has already held to Newton's
    method)."""
    log = folder / log_name
    if not log.exists():
        raise MeasureError(f"{log} is missing")
    figures = [("vdsat_margin_mv", "", 1000 * headroom(log.read_text(), skip))]
    if open_loop:
        frequency, gains = read_complex(folder / "ol-trimmed.txt", 2)
        for ota, gain in enumerate(gains, 1):
            figures.append(("ugf_trimmed_mhz", f"ota{ota}_", crossing(frequency, np.abs(gain), 1.0) / 1e6))
        for code in CODES:
            frequency, gains = read_complex(folder / f"ol-{code}.txt", 2)
            for ota, gain in enumerate(gains, 1):
                tag = f"ota{ota}_code{code}_"
                figures += [("gain_db", tag, db(gain[0])), ("ugf_mhz", tag, crossing(frequency, np.abs(gain), 1.0) / 1e6)]
    for code in CODES:
        for ota in (1, 2):
            tag = f"ota{ota}_code{code}_"
            for dm, kind in ((1, "dm"), (0, "cm")):
                frequency, (voltage_ratio,) = read_complex(folder / f"tv-{code}-{ota}-{dm}.txt", 1)
                other, (current_ratio,) = read_complex(folder / f"ti-{code}-{ota}-{dm}.txt", 1)
                if len(other) != len(frequency) or np.any(other != frequency):
                    raise MeasureError(f"the two injections of OTA {ota}, code {code}, {kind} have other frequencies")
                crossover, margin, low, count = loop_margin(frequency, middlebrook(voltage_ratio, current_ratio))
                figures += [(f"pm_{kind}_deg", tag, margin), (f"fc_{kind}_mhz", tag, crossover / 1e6),
                            (f"{kind}_loop_db", tag, low), (f"{kind}_crossings", tag, count)]
    return figures


# ------------------------------------------------------------------
# Noise budget
# ------------------------------------------------------------------

# ngspice's per-generator totals after `.noise ... PTS_PER_SUMMARY`: a transistor's own total
# is `onoise_total.m.PATH.mMODEL`, followed by its parts (.id, .1overf, .rd, ...); any other
# element's is `onoise_total_LETTER.PATH` or `onoise_total_NAME`, followed by _thermal and _1overf
NOISE_LINE = re.compile(r"^onoise_total(\S*) = (.*)$")
NOISE_PART = re.compile(r"_(thermal|1overf)$|^\.m\..*\.[^m.][^.]*$")


def noise_totals(text):
    """(total, {generator: rms}) from what `print all` wrote in the noise2 plot: the integrated output
    noise in V rms and each noise generator's own share of it in V rms. The generators' powers
    must add up to the total's within 1%, or some were not read."""
    total, generators = None, {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2].strip()
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"an unreadable noise total: {line.strip()}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"a noise total that is not a finite rms value: {line.strip()}")
        if name == "":
            total = value
        elif not NOISE_PART.search(name):
            # the element's path: a transistor's is its instance of the kit's cell
            generator = name.lstrip("._")
            if generator.startswith("m."):
                generator = generator[2:].rsplit(".", 1)[0]
            elif re.match(r"[a-z]\.", generator):
                generator = generator[2:]
            generators[generator] = generators.get(generator, 0.0) + value ** 2
    if total is None or total <= 0:
        raise MeasureError("the noise run printed no integrated output noise (onoise_total)")
    if not generators:
        raise MeasureError("the noise run printed no noise generator's total: run .noise with a points-per-summary argument")
    summed = sum(generators.values())
    if abs(summed / total ** 2 - 1) > 0.01:
        raise MeasureError(f"the noise generators add up to {100 * summed / total ** 2:.2f}% of the total's power, not 100%")
    return total, {name: math.sqrt(power) for name, power in generators.items()}


def noise_budget(total, generators, group):
    """{group: percent of the integrated output noise power}, each generator put in the group that
    group(name) gives; every percentage of power, so they add to 100."""
    shares = {}
    for name, value in generators.items():
        key = group(name)
        shares[key] = shares.get(key, 0.0) + 100 * value ** 2 / total ** 2
    return shares


def subcircuit_ports(paths):
    """{name: [port, ...]} of every .subckt in the given netlists; the first file that defines a
    name wins, as in subcircuits()."""
    return {name: [word.lower() for word in header.split() if "=" not in word]
            for name, (header, _) in subckt_blocks(paths).items()}


def primitive_elements(paths):
    """{cell: {element: nodes}} of the resistors, capacitors, inductors and diodes (R, C, L and D
    lines, two nodes each) of every .subckt in the given netlists; the first file that defines a
    cell wins."""
    found = {}
    for name, (_, body) in subckt_blocks(paths).items():
        elements = {}
        for line in body.splitlines():
            words = line.split()
            if len(words) >= 3 and words[0][0] in "RrCcLlDd":
                elements[words[0].lower()] = [word.lower() for word in words[1:3]]
        found[name] = elements
    return found


def filter_noise_group(paths, top):
    """A function that names the noise group of a generator of the filter (its path, as
    noise_totals gives it). top maps the deck's own instances to their cells ({"xdut": "jb_filter"}).
    Groups follow the nets of each device, since the drawn block's devices have other names than
    the schematic's: in each OTA (jb_otacm) the first pair (gate on inp or inn, channel on the
    first-stage outputs x1a, x1b), its loads (gate on the load midpoint xm, channel on x1a or x1b)
    and the rest; in the network (jb_ttnet) R_in, R_Q, R2 and R3 by the nets that they join, and the
    switches of the banks and mode switches; the bias; what sits at the deck's own level."""
    cells, ports, primitives = subcircuits(paths), subcircuit_ports(paths), primitive_elements(paths)
    # {cell: {instance: (its cell, or an element's letter, and its nodes)}}, read once for every generator
    contents = {cell: {name: (child, nodes) for name, child, nodes in cells.get(cell, [])}
                | {name: (name[0], nodes) for name, nodes in primitives.get(cell, {}).items()}
                for cell in set(cells) | set(primitives)}
    anchors = {"jb_otacm", "jb_ttnet", "jb_bias"}
    resistors = {("in", "vg1"): "r_in", ("o1", "vg1"): "r_q", ("o1", "vg2"): "r2", ("o2", "vg1"): "r3"}

    def device(path):
        """(anchor cell, its instance, the device's cell, its nets in the anchor's names, cells on the way)."""
        first, *rest = path.split(".")
        if first not in top:
            raise MeasureError(f"the noise generator {path} is in no instance of the deck that is known")
        cell, anchor, where, nets, below, passed = top[first], None, first, {}, [], [top[first]]
        for segment in rest:
            if cell in anchors and anchor is None:
                anchor, nets, below = cell, {port: port for port in ports[cell]}, []
            instances = contents.get(cell, {})
            if segment not in instances:
                raise MeasureError(f"the noise generator {path}: no instance {segment} in {cell}")
            child, nodes = instances[segment]
            mapped = [nets.get(node, "_".join(below + [node])) for node in nodes]
            if child not in cells:
                return anchor, where, child, mapped, passed
            nets = dict(zip(ports[child], mapped))
            below.append(segment)
            if anchor is None:
                where = f"{where}.{segment}"
            cell = child
            passed.append(cell)
        raise MeasureError(f"the noise generator {path} ends inside the cell {cell}, not on a device")

    def group(path):
        if "." not in path and path not in top:
            return "source"
        anchor, where, child, nets, passed = device(path)
        name = where.rsplit(".", 1)[-1].lstrip("x")
        if anchor == "jb_otacm":
            mos = re.match(r"sky130_fd_pr__[np]fet", child) and len(nets) >= 3
            channel = set(nets[0:3:2]) if mos else set()
            outputs = {"xota_x1a", "xota_x1b"}
            if mos and nets[1] in ("inp", "inn") and channel & outputs:
                return f"{name}_pair"
            if mos and nets[1] == "xota_xm" and channel & outputs:
                return f"{name}_load"
            return f"{name}_rest"
        if anchor == "jb_ttnet":
            if "jb_capbank" in passed or "jb_modesw" in passed:
                return "switches"
            ends = {re.sub(r"[pn]$", "", net) for net in nets[:2]}
            for (one, other), key in resistors.items():
                if ends == {one, other}:
                    return key
            return "network_rest"
        if anchor == "jb_bias":
            return "bias"
        return "core_rest"

    return group


def main(argv):
    benches = {"func": func_figures}
    if len(argv) != 2 or argv[1] not in benches:
        raise SystemExit("usage: jbmeas.py " + "|".join(benches))
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches[argv[1]](folder)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    if isinstance(figures, dict):
        figures = [(name, "", value) for name, value in figures.items()]
    for name, tag, value in figures:
        if tag:
            print(f"{tag}{name} = {value:.6g}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
