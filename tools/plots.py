#!/usr/bin/env python3
# Datasheet plots in doc/plots/ from the run folders of a sign-off run (make plots)
import argparse
import math
import os
import re
import subprocess
import sys

CORNERS = ["tt", "ss_hot", "ff_cold"]
CORNER_LABELS = {
    "tt": "tt, 1.8 V, 27 °C",
    "ss_hot": "ss_hot, 1.71 V, 125 °C",
    "ff_cold": "ff_cold, 1.89 V, -40 °C",
}
CORNER_COLOURS = {"tt": "#1f5fbf", "ss_hot": "#c0392b", "ff_cold": "#1e8449"}
PLOTS = ["tuning", "lock", "noise"]
BANDS = 16
VINT_LOW = 0.4                     # the osc bench's low end of every band (V)
RANGES = 3                         # range[1:0]: 0 slow, 1 nominal, 2 fast
NOMINAL = 1                        # the range that the model bench fits
NOISE_COLUMNS = ["freq_hz", "total", "ring", "pump_int", "pump_prop", "res", "gm_int", "gm_prop", "bias", "buffer"]
NOISE_LABELS = {"ring": "ring", "pump_int": "integral pump", "pump_prop": "proportional pump",
                "res": "filter resistor", "gm_int": "gm_int", "gm_prop": "gm_prop", "bias": "bias",
                "buffer": "output buffer"}
NOISE_BAND = (10e3, 20e6)          # integration band marked on the phase noise plot (Hz)
PHASE_COLUMNS = ["t_ref_s", "err_ps"]
WAVE_COLUMNS = ["time", "v(xcore.vint)", "v(xcore.vprop)", "v(xcore.vcm)"]
RING_CURVE = re.compile(r"^\s*p\.ring_f\[(\d+)\]\s*=\s*\{\{([^{}]*)\},\s*\{([^{}]*)\}\};\s*$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class InputError(Exception):
    pass


# ---- inputs ----

def read_table(path, columns):
    """Columns of a whitespace table whose first line names them (ngspice wrdata with wr_vecnames, or
    the benches' own tables), as lists of floats."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    header = None
    data = {name: [] for name in columns}
    index = []
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if header is None:
                header = fields
                missing = [name for name in columns if name not in header]
                if missing:
                    raise InputError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")
                index = [header.index(name) for name in columns]
                continue
            if len(fields) != len(header):
                raise InputError(f"{path}:{number}: {len(fields)} fields where the header names {len(header)}")
            for name, k in zip(columns, index):
                try:
                    value = float(fields[k])
                except ValueError:
                    raise InputError(f"{path}:{number}: {name} is not a number ({fields[k]!r})") from None
                if not math.isfinite(value):
                    raise InputError(f"{path}:{number}: {name} is {fields[k]}")
                data[name].append(value)
    if header is None:
        raise InputError(f"{path}: empty")
    if not data[columns[0]]:
        raise InputError(f"{path}: no data rows")
    return data


def read_figures(path, names):
    """The named "name = number" figures of a run's log; the last value printed under a name counts."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    found = {}
    with open(path) as stream:
        for line in stream:
            match = FIGURE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    missing = [name for name in names if name not in found]
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise InputError(f"{path}: no figure {', '.join(missing[:3])}{more}")
    return {name: found[name] for name in names}


def run_folder(build, bench, corner):
    folder = os.path.join(build, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise InputError(f"{folder}: no run folder of bench {bench} at {corner}")
    return folder


def increasing(path, values, what):
    for k in range(1, len(values)):
        if not values[k] > values[k - 1]:
            raise InputError(f"{path}: {what} does not rise at row {k + 1} ({values[k - 1]:g}, {values[k]:g})")


def tuning_data(build, corner):
    """The nominal range's points of every band, at its low end, at vcm and at its top:
    [(band, [vint...], [MHz...])], checked against the figures that the run printed for them."""
    folder = run_folder(build, "osc", corner)
    path = os.path.join(folder, "tuning.txt")
    table = read_table(path, ["range", "band", "vint_v", "freq_mhz"])
    ends = ("flo", "vcm", "fhi")
    names = [f"range{NOMINAL}_band{b}_{end}_mhz" for b in range(BANDS) for end in ends]
    printed = read_figures(os.path.join(folder, "run.log"), names)
    points = {}
    for rng, band, vint, freq in zip(table["range"], table["band"], table["vint_v"], table["freq_mhz"]):
        if rng != int(rng) or not 0 <= rng < RANGES:
            raise InputError(f"{path}: range {rng:g} is not one of 0..{RANGES - 1}")
        if band != int(band) or not 0 <= band < BANDS:
            raise InputError(f"{path}: band {band:g} is not one of 0..{BANDS - 1}")
        if freq <= 0:
            raise InputError(f"{path}: range {int(rng)} band {int(band)} at {vint:g} V has {freq:g} MHz")
        if rng == NOMINAL:
            points.setdefault(int(band), []).append((vint, freq))
    curves = []
    for band in range(BANDS):
        got = sorted(points.get(band, []))
        if len(got) != len(ends):
            raise InputError(f"{path}: band {band} has {len(got)} points in range {NOMINAL}, {len(ends)} expected")
        vints = [p[0] for p in got]
        if abs(vints[0] - VINT_LOW) > 1e-6 or not vints[0] < vints[1] < vints[2]:
            raise InputError(f"{path}: band {band} is at vint {', '.join(f'{v:g}' for v in vints)} V, "
                             f"not at {VINT_LOW:g} V and two points above")
        for (vint, freq), end in zip(got, ends):
            figure = printed[f"range{NOMINAL}_band{band}_{end}_mhz"]
            if abs(freq - figure) > 1e-4 * abs(figure):
                raise InputError(f"{path}: band {band} at {vint:g} V has {freq:g} MHz where run.log printed "
                                 f"range{NOMINAL}_band{band}_{end}_mhz = {figure:g}")
        curves.append((band, vints, [p[1] for p in got]))
    return curves


def fit_curves(build, corner):
    """Every band's frequency against vint at vprop = vcm, as the model bench fitted it at the corner
    (its params.cpp): [(band, [vint...], [MHz...])]."""
    path = os.path.join(run_folder(build, "model", corner), "params.cpp")
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    curves = {}
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            match = RING_CURVE.match(line)
            if not match:
                continue
            band = int(match.group(1))
            try:
                vint = [float(x) for x in match.group(2).split(",")]
                freq = [float(y) / 1e6 for y in match.group(3).split(",")]
            except ValueError:
                raise InputError(f"{path}:{number}: p.ring_f[{band}] holds something other than numbers") from None
            if band in curves or not 0 <= band < BANDS:
                raise InputError(f"{path}:{number}: p.ring_f[{band}] is repeated or not a band")
            if len(vint) != len(freq) or len(vint) < 2:
                raise InputError(f"{path}:{number}: p.ring_f[{band}] has {len(vint)} vint and {len(freq)} "
                                 "frequency points")
            if not all(math.isfinite(v) for v in vint + freq) or min(freq) <= 0:
                raise InputError(f"{path}:{number}: p.ring_f[{band}] holds a value that is not a frequency")
            increasing(f"{path}:{number}", vint, f"vint of p.ring_f[{band}]")
            curves[band] = (band, vint, freq)
    missing = [b for b in range(BANDS) if b not in curves]
    if missing:
        raise InputError(f"{path}: no p.ring_f of band {', '.join(map(str, missing))}")
    return [curves[b] for b in range(BANDS)]


def phase_series(path):
    table = read_table(path, PHASE_COLUMNS)
    increasing(path, table["t_ref_s"], "t_ref_s")
    return table


def waveforms(path):
    table = read_table(path, WAVE_COLUMNS)
    increasing(path, table["time"], "time")
    return table


def lock_data(build, corner):
    """The loop bench's settling run and transistor run at one corner: phase error series, vint, vprop
    and vcm, and the figures marked on the plot."""
    folder = run_folder(build, "loop", corner)
    data = {
        "settle_phase": phase_series(os.path.join(folder, "settle_phase.txt")),
        "settle_wave": waveforms(os.path.join(folder, "settle.txt")),
        "lock_phase": phase_series(os.path.join(folder, "phase.txt")),
        "lock_wave": waveforms(os.path.join(folder, "loop.txt")),
        "figures": read_figures(os.path.join(folder, "command.log"),
                                ["settle_us", "lock_err_ps", "lock_cycles", "probe_used"]),
    }
    # with the probe, phase.txt goes on past the in-lock cycles
    comparisons = len(data["lock_phase"]["t_ref_s"])
    cycles = data["figures"]["lock_cycles"]
    if data["figures"]["probe_used"] not in (0, 1) or cycles != int(cycles) or cycles < 1:
        raise InputError(f"{folder}/command.log: probe_used = {data['figures']['probe_used']:g}, "
                         f"lock_cycles = {cycles:g}")
    if data["figures"]["probe_used"] and comparisons <= cycles:
        raise InputError(f"{folder}/phase.txt: {comparisons} comparisons, the in-lock {cycles:g} and the probe's "
                         "expected")
    return data


def noise_data(build):
    path = os.path.join(run_folder(build, "model", "tt"), "phase_noise.txt")
    table = read_table(path, NOISE_COLUMNS)
    freq = table["freq_hz"]
    increasing(path, freq, "freq_hz")
    if freq[0] <= 0:
        raise InputError(f"{path}: freq_hz starts at {freq[0]:g}")
    if freq[0] > NOISE_BAND[0] * 1.0001 or freq[-1] < NOISE_BAND[1] * 0.9999:
        raise InputError(f"{path}: freq_hz spans {freq[0]:g} to {freq[-1]:g} Hz, not the integration band "
                         f"{NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz")
    return table


# ---- drawing ----

def figure_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.0})
    return plt


def save(plt, fig, path, caption, run):
    import io
    from PIL import Image, PngImagePlugin
    fig.text(0.01, 0.005, f"{caption} Run: {run}. Drawn by tools/plots.py.", fontsize=7, ha="left", va="bottom",
             wrap=True)
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=100)
    plt.close(fig)
    # a 128-colour palette keeps line plots at a third of their size with no visible change
    image = Image.open(buffer).convert("RGB").quantize(colors=128, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"Drawn by tools/plots.py from {run}")
    image.save(path, optimize=True, pnginfo=info)
    print(f"plots: wrote {path} ({os.path.getsize(path) / 1000:.0f} kB)")


def draw_tuning(plt, curves, path, run):
    from matplotlib import cm
    fig, axes = plt.subplots(1, len(curves), figsize=(10, 4.2), sharey=True, squeeze=False)
    for ax, (corner, (ends, fits)) in zip(axes[0], curves.items()):
        worst = 0
        for (band, vint, freq), (_, fit_vint, fit_freq) in zip(ends, fits):
            colour = cm.viridis(band / (BANDS - 1))
            ax.plot(fit_vint, fit_freq, "-", marker=".", color=colour, markersize=3)
            ax.plot(vint, freq, "o", color=colour, markersize=5, markerfacecolor="none")
            ax.annotate(str(band), (fit_vint[-1], fit_freq[-1]), xytext=(6, 0), textcoords="offset points",
                        fontsize=6, va="center")
            for v, f in zip(vint, freq):
                nearest = min(range(len(fit_vint)), key=lambda k: abs(fit_vint[k] - v))
                if abs(fit_vint[nearest] - v) < 1e-3:
                    worst = max(worst, abs(fit_freq[nearest] / f - 1))
        print(f"plots: {corner}: the model's fit and the osc bench differ by up to {100 * worst:.2f}% where both have a point")
        for f in (400, 800):
            ax.axhline(f, color="0.4", linestyle="--", linewidth=0.7)
        ax.set_title(CORNER_LABELS[corner])
        ax.set_xlabel("vint (V), vprop = vcm")
        ax.grid(True, linewidth=0.3)
        ax.margins(x=0.12)
    axes[0][0].set_ylabel("ring frequency at clkout (MHz)")
    fig.suptitle("Tuning curves of every band (0 fastest, 15 slowest)")
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    save(plt, fig, path,
         "Ring extracted layout (capacitance only), other blocks schematic, in the oscillator assembly with "
         "the ADC load. Lines: the model bench's ring fit, six points from vint = 0.4 V to VDD - 0.45 V. "
         "Circles: the osc bench's nominal range at each band's ends and at vcm. Dashed: 400 and 800 MHz.", run)


def draw_lock(plt, runs, path, run):
    fig, axes = plt.subplots(3, 2, figsize=(10, 7.0), sharex="col")
    probed = []
    for corner, d in runs.items():
        colour = CORNER_COLOURS[corner]
        figures = d["figures"]
        settled = f"settled at {figures['settle_us']:.2f} us" if figures["settle_us"] > 0 else "not settled"
        labels = (f"{corner}: {settled}", f"{corner}: lock error {figures['lock_err_ps']:.1f} ps")
        for column, (phase, wave) in enumerate(((d["settle_phase"], d["settle_wave"]),
                                                (d["lock_phase"], d["lock_wave"]))):
            t_phase = [t * 1e6 for t in phase["t_ref_s"]]
            in_lock = len(t_phase)
            if column == 1 and figures["probe_used"]:
                in_lock = int(figures["lock_cycles"])
                probed.append(corner)
                axes[0][1].plot(t_phase[in_lock - 1:], phase["err_ps"][in_lock - 1:], "--o", color=colour,
                                markersize=2.5, markerfacecolor="none")
            axes[0][column].plot(t_phase[:in_lock], phase["err_ps"][:in_lock], "-o", color=colour, markersize=1.5,
                                 label=labels[column])
            t_wave = [t * 1e6 for t in wave["time"]]
            vint = wave["v(xcore.vint)"]
            axes[1][column].plot(t_wave, [(v - vint[0]) * 1e3 for v in vint], color=colour,
                                 label=f"{corner}: from {vint[0]:.4f} V")
            vprop = [(p - m) * 1e3 for p, m in zip(wave["v(xcore.vprop)"], wave["v(xcore.vcm)"])]
            axes[2][column].plot(t_wave, vprop, color=colour, linewidth=0.5, label=corner)
    axes[0][0].set_title("Settling run: behavioural ring and divider, from a 1.2 ns start")
    axes[0][1].set_title("Transistor run: whole loop from the settled state")
    for column in range(2):
        axes[0][column].set_ylabel("phase error at the detector (ps)")
        axes[1][column].set_ylabel("vint - vint at the start (mV)")
        axes[2][column].set_ylabel("vprop - vcm (mV)")
        axes[2][column].set_xlabel("time (us)")
    for ax in axes.flat:
        ax.grid(True, linewidth=0.3)
    for ax in axes[:2].flat:
        ax.legend(loc="best")
    fig.suptitle("Lock transient at N = 20 (800 MHz from 40 MHz), loop bench")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    probe = (f" Dashed, open points ({', '.join(probed)}): after the reference is delayed by 50 ps to show the "
             "correction." if probed else "")
    save(plt, fig, path,
         "Settling run: ring and divider behavioural, fitted at the corner to the extracted ring, bias, detector, "
         "pumps, filter and transconductors schematic. Transistor run: ring extracted layout (capacitance only), "
         f"other blocks schematic.{probe}", run)


def draw_noise(plt, table, path, run):
    fig, ax = plt.subplots(figsize=(8, 4.6))
    freq = table["freq_hz"]
    ax.axvspan(*NOISE_BAND, color="0.92", zorder=0, label="integration band, 10 kHz to 20 MHz")
    for name in NOISE_COLUMNS[2:]:
        ax.semilogx(freq, table[name], label=NOISE_LABELS[name])
    ax.semilogx(freq, table["total"], color="black", linewidth=2.0, label="total")
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("phase noise L(f) (dBc/Hz, single sideband)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(loc="lower left", ncol=2)
    ax.set_title("Phase noise by source at tt, model bench estimate")
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    save(plt, fig, path,
         "Model bench estimate from .noise of the blocks and the ring's impulse sensitivity; the reference is "
         "assumed noiseless.", run)


# ---- command ----

def describe_run(build):
    def git(*args):
        return subprocess.run(["git", "-C", build, *args], capture_output=True, text=True, check=True).stdout.strip()
    try:
        top = git("rev-parse", "--show-toplevel")
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError):
        raise InputError(f"{build}: not inside a git work tree, so name the run with --run") from None
    folder = os.path.relpath(os.path.abspath(build), top)
    return f"{folder} at commit {commit}{' with local changes' if changed else ''}"


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run's folders.")
    parser.add_argument("build", nargs="?", default="build/signoff/mallard",
                        help="the run's folder, holding spec/BENCH/CORNER (default build/signoff/mallard)")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs (default doc/plots)")
    parser.add_argument("--only", default=",".join(PLOTS), help="plots to draw: " + ", ".join(PLOTS))
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the tuning and lock plots")
    parser.add_argument("--run", help="how the caption names the run (default: the folder and its commit)")
    args = parser.parse_args(argv)
    only = [p for p in args.only.split(",") if p]
    corners = [c for c in args.corners.split(",") if c]
    unknown = [p for p in only if p not in PLOTS] + [c for c in corners if c not in CORNERS]
    if unknown or not only or not corners:
        parser.error(f"unknown or empty plot or corner: {', '.join(unknown) or 'none given'}")

    try:
        # every input is read and checked before anything is drawn
        tuning = {c: (tuning_data(args.build, c), fit_curves(args.build, c)) for c in corners} \
            if "tuning" in only else None
        lock = {c: lock_data(args.build, c) for c in corners} if "lock" in only else None
        noise = noise_data(args.build) if "noise" in only else None
        run = args.run or describe_run(args.build)
    except InputError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    plt = figure_setup()
    os.makedirs(args.out, exist_ok=True)
    if tuning:
        draw_tuning(plt, tuning, os.path.join(args.out, "tuning_curves.png"), run)
    if lock:
        draw_lock(plt, lock, os.path.join(args.out, "lock_transient.png"), run)
    if noise:
        draw_noise(plt, noise, os.path.join(args.out, "phase_noise.png"), run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
