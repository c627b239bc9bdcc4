# ----------------------------------------------------------------------------
# curves.py    Typical curves of the datasheet from a CI build
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bobsled import spectrum, tester
from bobsled.chain import differential
from bobsled.rawfile import RawFileError, read_raw

# ----------------------------------------------------------------------------
# Corners and report figures
# ----------------------------------------------------------------------------

CORNERS = {"tt": 1.20, "ss_cold": 1.08, "ff_hot": 1.32}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
CODES   = ("1111", "0111", "0011", "0001")
DPI     = 90

TX_FIGURES = ("spec.output_swing", "spec.band_width", "spec.supply_ripple",
              "spec.detector_rise_m6", "spec.detector_rise_0")
DRIVER_FIGURES = ("spec.driver_swing", "driver.area_um2")

PHASE_LINE = re.compile(r"^phase ([-+0-9.eE]+) ns, shift ([-+0-9.eE]+) dB\s*$", re.M)
COUNT_LINE = re.compile(r"^phases_run = (\d+)\s*$", re.M)


class CurveError(RuntimeError):
    pass


def load_report(path, names):
    """Figures of a signoff report; a missing file, section or figure fails."""
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise CurveError(f"{path}: cannot read report ({error.strerror})") from error
    except ValueError as error:
        raise CurveError(f"{path}: report is not valid JSON ({error})") from error
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise CurveError(f"{path}: report has no figures section")
    if not isinstance(report.get("checks"), dict) or "spec" not in report["checks"]:
        raise CurveError(f"{path}: report has no spec check")
    figures = {}
    for name in names:
        value = report["figures"].get(name)
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise CurveError(f"{path}: report lacks figure {name}")
        figures[name] = float(value)
    return figures


def run_file(build, bench, corner, name):
    path = os.path.join(build, "signoff", "tx", "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise CurveError(f"{path} is missing")
    return path


def caption(axes, text):
    axes.set_title(text, fontsize=8, loc="left")


# ----------------------------------------------------------------------------
# Pulse and spectrum
# ----------------------------------------------------------------------------

def first_pulse(path, vdd):
    """Time from the clock edge, output and energy spectrum of the first pulse sent."""
    time, output, clock = differential(read_raw(path))
    rising = spectrum.rising_edges(time, clock, vdd / 2)
    sent = [edge for edge in rising if spectrum.slot_swing(time, output, edge) > 0.1]
    if not sent:
        raise CurveError(f"{path}: no pulse in the run")
    edge = sent[0]
    grid, samples = spectrum.resample(time, output, edge - spectrum.LEAD_S,
                                      edge - spectrum.LEAD_S + spectrum.WINDOW_S)
    samples = samples - np.mean(samples[: int(0.3e-9 / spectrum.SAMPLE_S)])
    frequency, density = spectrum.energy_spectrum(samples)
    return grid - edge, samples, frequency, density


def pulse_curves(build, folder):
    figure, (wave, band) = plt.subplots(2, 1, figsize=(5.2, 4.8))
    reference = None
    for corner, vdd in CORNERS.items():
        time, samples, frequency, density = first_pulse(run_file(build, "pulse", corner, "pulse.raw"), vdd)
        if reference is None:
            reference = spectrum.band_figures(frequency, density)["peak_density"]
        wave.plot(time * 1e9, samples * 1e3, color=COLOURS[corner], linewidth=0.8, label=corner)
        relative = 10 * np.log10(np.maximum(density, 1e-300) / reference)
        band.plot(frequency / 1e9, relative, color=COLOURS[corner], linewidth=0.8, label=corner)

    caption(wave, "pulse bench, first pulse, chain with extracted driver\n"
                  "CI run of the README, python3 -m bobsled.curves")
    wave.set_xlim(-0.5, 3.5)
    wave.set_xlabel("time after the clock edge (ns)")
    wave.set_ylabel("OUTP - OUTN (mV)")
    wave.legend(fontsize=7)

    band.axvspan(0.96, 1.61, color="grey", alpha=0.2)
    band.axvspan(3.1, 10.6, color="grey", alpha=0.07)
    band.axhline(-10, color="grey", linestyle="--", linewidth=0.6)
    band.set_xlim(0, 12)
    band.set_ylim(-60, 5)
    band.set_xlabel("frequency (GHz)")
    band.set_ylabel("energy density, dB to tt peak")
    band.legend(fontsize=7)
    return save(figure, folder, "curve_pulse.png")


# ----------------------------------------------------------------------------
# Amplitude codes
# ----------------------------------------------------------------------------

def code_curves(build, folder):
    path = run_file(build, "steps", "tt", "steps.raw")
    time, output, clock = differential(read_raw(path))
    rising = spectrum.rising_edges(time, clock, CORNERS["tt"] / 2)
    if len(rising) != 2 * len(CODES):
        raise CurveError(f"{path}: {len(rising)} clock edges, {2 * len(CODES)} expected")

    figure, axes = plt.subplots(figsize=(6, 3.2))
    for index, code in enumerate(CODES):
        edge = rising[2 * index]
        select = (time >= edge - 0.5e-9) & (time <= edge + 3.5e-9)
        swing = spectrum.slot_swing(time, output, edge)
        axes.plot((time[select] - edge) * 1e9, output[select] * 1e3, linewidth=0.8,
                  color=str(0.7 * index / len(CODES)), label=f"AMP {code}, {swing * 1e3:.0f} mV pp")
    caption(axes, "steps bench at tt, pulse after 2 us idle, chain with extracted driver\n"
                  "CI run of the README, python3 -m bobsled.curves")
    axes.set_xlabel("time after the clock edge (ns)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.legend(fontsize=7)
    return save(figure, folder, "curve_codes.png")


# ----------------------------------------------------------------------------
# Supply ripple
# ----------------------------------------------------------------------------

def ripple_shifts(path):
    """Peak shift at each ripple phase, from the ripple bench's printed lines."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise CurveError(f"{path}: cannot read log ({error.strerror})") from error
    pairs = [(float(phase), float(shift)) for phase, shift in PHASE_LINE.findall(text)]
    count = COUNT_LINE.search(text)
    if count is None:
        raise CurveError(f"{path}: the ripple bench did not finish (no phases_run)")
    if not pairs or len(pairs) != int(count.group(1)):
        raise CurveError(f"{path}: {len(pairs)} phase lines for phases_run = {count.group(1)}")
    return sorted(pairs)


def ripple_curves(build, folder):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        pairs = np.array(ripple_shifts(run_file(build, "ripple", corner, "run.log")))
        axes.plot(pairs[:, 0], pairs[:, 1], marker=".", markersize=4, linewidth=0.7,
                  color=COLOURS[corner], label=corner)
    axes.axhspan(-1, 1, color="grey", alpha=0.15)
    caption(axes, "ripple bench, 50 mVpp 20 MHz square on VDD, chain with extracted driver\n"
                  "CI run of the README, printed shifts of run.log, python3 -m bobsled.curves")
    axes.set_xlabel("clock edge after the ripple period start (ns)")
    axes.set_ylabel("pulse peak shift (dB)")
    axes.legend(fontsize=7)
    return save(figure, folder, "curve_ripple.png")


# ----------------------------------------------------------------------------
# Detector level against the code
# ----------------------------------------------------------------------------

PASSES = (("pass_low", "off", "pulses off"), ("pass_low", "-6dB", "0111"),
          ("pass_high", "0dB", "1111"), ("pass_dead4", "0dB_dead4", "1111, AMP[3] low"),
          ("pass_weak", "0dB_weak", "1111, OUTN held"))


def detector_levels(path, vdd):
    """VDET before each pass strobe, in volts, and the two trips."""
    try:
        vectors = read_raw(path)
    except RawFileError as error:
        raise CurveError(str(error)) from error
    _, strobes, _ = tester.plan()
    for name in ("time", tester.OUT, tester.VDET, tester.VTH):
        if name not in vectors:
            raise CurveError(f"{path}: raw file lacks vector '{name}'")
    try:
        trips, _, levels = tester.analyse(vectors, strobes, vdd)
    except (tester.ProcedureError, KeyError) as error:
        raise CurveError(f"{path}: {error}") from error
    return levels, trips


def detector_curves(build, folder):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    positions = np.arange(len(PASSES))
    for corner, vdd in CORNERS.items():
        levels, _ = detector_levels(run_file(build, "testmode", corner, "testmode.raw"), vdd)
        off = levels[("pass_low", "off")]
        rise = [(levels[(name, code)] - off) * 1e3 for name, code, _ in PASSES]
        axes.plot(positions, rise, marker="o", markersize=4, linewidth=0.7,
                  color=COLOURS[corner], label=corner)
    caption(axes, "testmode bench, VDET over its pulses-off level before each pass strobe\n"
                  "chain with extracted driver, CI run of the README, python3 -m bobsled.curves")
    axes.set_xticks(positions)
    axes.set_xticklabels([label for _, _, label in PASSES], fontsize=7)
    axes.set_ylabel("VDET rise (mV)")
    axes.legend(fontsize=7)
    return save(figure, folder, "curve_detector.png")


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="typical curves of the datasheet from a CI build")
    parser.add_argument("build")
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)

    try:
        if not os.path.isdir(arguments.folder):
            raise CurveError(f"{arguments.folder} is not a folder")
        tx = load_report(os.path.join(arguments.build, "signoff", "tx", "report.json"), TX_FIGURES)
        driver = load_report(os.path.join(arguments.build, "signoff", "driver", "report.json"),
                             DRIVER_FIGURES)
        written = [pulse_curves(arguments.build, arguments.folder),
                   code_curves(arguments.build, arguments.folder),
                   ripple_curves(arguments.build, arguments.folder),
                   detector_curves(arguments.build, arguments.folder)]
    except (CurveError, RawFileError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in {**tx, **driver}.items():
        print(f"{name} = {value:g}")
    for path in written:
        print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
