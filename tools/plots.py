# ------------------------------------------------------------------
# plots.py  Response, noise and spectrum plots of a filter run
# ------------------------------------------------------------------
"""python tools/plots.py SPEC_FOLDER OUT_FOLDER

Reads the run folders that `make filter` leaves (trim, noise and hd3 benches of one corner)
and writes response.png, noise.png and spectrum.png into OUT_FOLDER.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
matplotlib.rcParams["axes.titlesize"] = 9
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import jbmeas  # noqa: E402


def only(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"plots: expected one {pattern} under {folder}, found {len(found)}")
    return found[0]


def chosen_code(log):
    match = re.findall(r"(?m)^code = (\d+)", log.read_text())
    if not match:
        raise SystemExit(f"plots: {log} names no code")
    return int(match[-1])


def response(spec, out, title):
    noise_log = only(spec, "noise/*/command.log")
    code = chosen_code(noise_log)
    search = only(noise_log.parent, "search*-0.txt").name.split("-")[0]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    for each in (0, code, 15):
        frequency, (gain,) = jbmeas.read_complex(noise_log.parent / f"{search}-{each}.txt", 1)
        axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"code {each}" + " (used)" * (each == code))
    axis.set(xlabel="frequency (Hz)", ylabel="gain (dB)", title=f"Response, {title}", ylim=(-40, 5))
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "response.png")


def noise(spec, out, title):
    frequency, (density,) = read_real(only(spec, "noise/*/noise-density.txt"))
    total = re.findall(r"(?m)^noise_uvrms = (\S+)", only(spec, "noise/*/command.log").read_text())
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.loglog(frequency, density * 1e9)
    axis.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)",
             title=f"Differential output noise, {title}: {float(total[-1]):.0f} uVrms")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "noise.png")


def read_real(path):
    table = jbmeas.read_table(path, 2)
    return table[:, 0], [table[:, 1]]


def spectrum(spec, out, title):
    time, (output,) = jbmeas.read_wave(only(spec, "hd3/*/hd3-wave.txt"), 1)
    start, stop = time[-1] - 1e-6, time[-1]
    grid = np.linspace(start, stop, 4096, endpoint=False)
    values = np.interp(grid, time, output)
    amplitude = 2 * np.abs(np.fft.rfft(values)) / len(values)
    frequency = np.fft.rfftfreq(len(values), grid[1] - grid[0])
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(frequency[1:40] / 1e6, 20 * np.log10(amplitude[1:40] / amplitude.max() + 1e-12), "o-", markersize=3)
    axis.set(xlabel="frequency (MHz)", ylabel="dBc", title=f"Output spectrum, 1 MHz at 0.8 Vppd, {title}", ylim=(-140, 5))
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    spec, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    point = only(spec, "noise/*/command.log").parent.name
    title = point.split("_")[0] + (", narrow" if "wide_0" in point else ", wide")
    response(spec, out, title)
    noise(spec, out, title)
    spectrum(spec, out, title)
    for name in ("response", "noise", "spectrum"):
        print(out / f"{name}.png")


if __name__ == "__main__":
    main(sys.argv)
