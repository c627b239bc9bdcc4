# ----------------------------------------------------------------------------
# test_curves.py    Known answers and failures of the datasheet curves
# ----------------------------------------------------------------------------

import json
import math
import os

import numpy as np
import pytest

from bobsled import curves, spectrum

PEAK_HZ = 6.5e9
SIGMA   = 1 / (2 * math.pi * PEAK_HZ)


def write_binary_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(table.tobytes())


def doublet_run(path, vdd=1.2, edge=1.0e-9, amplitude=0.3):
    time = np.linspace(0, 6e-9, 12001)
    offset = time - (edge + 1.0e-9)
    # derivative of a Gaussian: energy density f^2 exp(-(2 pi f sigma)^2), peak at 1/(2 pi sigma)
    doublet = amplitude * (offset / SIGMA) * np.exp(0.5 - offset**2 / (2 * SIGMA**2))
    clock = vdd * np.clip((time - edge) / 50e-12 + 0.5, 0, 1)
    write_binary_raw(path, {"time": time, "v(xb.outp)": 0.6 + doublet / 2,
                            "v(xb.outn)": 0.6 - doublet / 2, "v(xb.clk)": clock})


def report(path, figures):
    with open(path, "w") as handle:
        json.dump({"figures": figures, "checks": {"spec": {"items": []}}}, handle)


def build_folder(root):
    for name in ("tx", "driver"):
        os.makedirs(root / "signoff" / name)
    report(root / "signoff" / "tx" / "report.json", {name: 1.0 for name in curves.TX_FIGURES})
    report(root / "signoff" / "driver" / "report.json", {name: 1.0 for name in curves.DRIVER_FIGURES})
    return root


# ----------------------------------------------------------------------------
# Spectrum of a synthetic doublet
# ----------------------------------------------------------------------------

def test_gaussian_doublet_peaks_at_its_centre(tmp_path):
    path = tmp_path / "pulse.raw"
    doublet_run(path)
    time, samples, frequency, density = curves.first_pulse(str(path), 1.2)
    figures = spectrum.band_figures(frequency, density)
    assert figures["peak_hz"] == pytest.approx(PEAK_HZ, abs=20e6)
    assert time[np.argmax(samples)] == pytest.approx(1.0e-9 + SIGMA, abs=2e-12)
    assert np.max(samples) == pytest.approx(0.3, rel=1e-3)


def test_doublet_is_low_below_half_its_peak(tmp_path):
    path = tmp_path / "pulse.raw"
    doublet_run(path)
    _, _, frequency, density = curves.first_pulse(str(path), 1.2)
    below = frequency < PEAK_HZ / 2
    assert np.max(density[below]) < 0.8 * spectrum.band_figures(frequency, density)["peak_density"]


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_raw_file_fails(tmp_path, capsys):
    build = build_folder(tmp_path / "build")
    folder = tmp_path / "doc"
    folder.mkdir()
    assert curves.main([str(build), str(folder)]) == 1
    assert "pulse.raw is missing" in capsys.readouterr().err


def test_garbled_report_fails(tmp_path, capsys):
    build = build_folder(tmp_path / "build")
    (build / "signoff" / "tx" / "report.json").write_text('{"figures": {"spec.output_swing": ')
    assert curves.main([str(build), str(tmp_path)]) == 1
    assert "not valid JSON" in capsys.readouterr().err


def test_report_without_a_figure_fails(tmp_path):
    path = tmp_path / "report.json"
    report(path, {"spec.output_swing": 457.3})
    with pytest.raises(curves.CurveError, match="spec.band_width"):
        curves.load_report(str(path), curves.TX_FIGURES)


def test_cut_ripple_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("phase 0 ns, shift -0.3 dB\nphase 6.25 ns, shift 0.3 dB\nphases_run = 3\n")
    with pytest.raises(curves.CurveError, match="2 phase lines"):
        curves.ripple_shifts(str(path))
    path.write_text("phase 0 ns, shift -0.3 dB\n")
    with pytest.raises(curves.CurveError, match="did not finish"):
        curves.ripple_shifts(str(path))


def test_ripple_log_sorted_by_phase(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("phase 6.25 ns, shift 0.3 dB\nphase 0.5 ns, shift -1.5 dB\nphases_run = 2\n")
    assert curves.ripple_shifts(str(path)) == [(0.5, -1.5), (6.25, 0.3)]
