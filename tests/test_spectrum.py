# ----------------------------------------------------------------------------
# test_spectrum.py    Known answers for the pulse spectrum code
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bobsled import spectrum
from bobsled.rawfile import RawFileError, read_raw
from bobsled.spectrum import SpectrumError

F0    = 6.5e9
SIGMA = 0.25e-9


def gaussian_cosine(time, centre, sigma=SIGMA, frequency=F0, amplitude=1.0):
    offset = time - centre
    return amplitude * np.exp(-offset**2 / (2 * sigma**2)) * np.cos(2 * np.pi * frequency * offset)


def analytic_width(sigma):
    # |V(f)|^2 falls as exp(-(2 pi (f - f0) sigma)^2), so 10 dB down lies at sqrt(ln 10)/(2 pi sigma)
    return 2 * math.sqrt(math.log(10)) / (2 * math.pi * sigma)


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


# ----------------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------------

def test_gaussian_cosine_bandwidth():
    time = np.linspace(0, 6e-9, 4001)
    edge = 1.0e-9
    wave = gaussian_cosine(time, edge + 1.5e-9)
    figures = spectrum.pulse_figures(time, wave, edge)

    expected = analytic_width(SIGMA)
    assert figures["bandwidth_hz"] == pytest.approx(expected, rel=0.01)
    assert figures["f_low_hz"] == pytest.approx(F0 - expected / 2, rel=0.005)
    assert figures["f_high_hz"] == pytest.approx(F0 + expected / 2, rel=0.005)
    assert figures["peak_hz"] == pytest.approx(F0, abs=20e6)
    # first trough half a carrier period from the centre
    trough = math.exp(-(0.5 / F0) ** 2 / (2 * SIGMA**2))
    assert figures["vpp"] == pytest.approx(1.0 + trough, rel=0.002)


def test_bandwidth_scales_with_width():
    time = np.linspace(0, 6e-9, 6001)
    narrow = spectrum.pulse_figures(time, gaussian_cosine(time, 2.5e-9, sigma=0.5e-9), 1.0e-9)
    assert narrow["bandwidth_hz"] == pytest.approx(analytic_width(0.5e-9), rel=0.01)


def test_asymmetric_edges_are_not_swapped():
    frequency = np.arange(0, 12e9 + 1, 10e6)
    low_scale, high_scale = 0.6e9, 1.4e9
    scale = np.where(frequency < F0, low_scale, high_scale)
    density = np.exp(-((frequency - F0) / scale) ** 2)
    figures = spectrum.band_figures(frequency, density)

    root = math.sqrt(math.log(10))
    assert figures["f_low_hz"] == pytest.approx(F0 - low_scale * root, rel=0.002)
    assert figures["f_high_hz"] == pytest.approx(F0 + high_scale * root, rel=0.002)
    assert figures["f_low_hz"] < figures["peak_hz"] < figures["f_high_hz"]


def test_swapped_band_limits_fail():
    frequency = np.arange(0, 12e9 + 1, 10e6)
    density = np.exp(-((frequency - F0) / 1e9) ** 2)
    with pytest.raises(SpectrumError, match="swapped"):
        spectrum.band_figures(frequency, density, band=(10.6e9, 3.1e9))
    with pytest.raises(SpectrumError, match="swapped"):
        spectrum.band_figures(frequency, density, reject=(1.61e9, 0.96e9))


def test_rejection_peak_between_coarse_bins():
    # The spur sits at 1.61 GHz, between the 1.50 and 1.75 GHz bins of a bare 4 ns FFT.
    time = np.linspace(0, 6e-9, 6001)
    centre = 2.5e-9
    spur_sigma = 0.8e-9
    spur_amplitude = 0.01
    wave = gaussian_cosine(time, centre) + gaussian_cosine(
        time, centre, sigma=spur_sigma, frequency=1.61e9, amplitude=spur_amplitude)
    figures = spectrum.pulse_figures(time, wave, 1.0e-9)

    expected = 20 * math.log10(SIGMA / (spur_amplitude * spur_sigma))
    assert figures["rejection_db"] == pytest.approx(expected, abs=0.3)

    _, samples = spectrum.resample(time, wave, 0.5e-9, 4.5e-9)
    coarse = 2 * np.abs(np.fft.rfft(samples) * 1e-12) ** 2
    coarse_frequency = np.fft.rfftfreq(samples.size, d=1e-12)
    coarse_band = (coarse_frequency >= 0.96e9) & (coarse_frequency <= 1.61e9)
    coarse_rejection = 10 * math.log10(figures["peak_density"] / coarse[coarse_band].max())
    assert coarse_rejection > expected + 1.0


def test_spectrum_that_never_falls_fails():
    frequency = np.arange(0, 12e9 + 1, 10e6)
    with pytest.raises(SpectrumError, match="never falls"):
        spectrum.band_figures(frequency, np.ones_like(frequency))


def test_window_outside_run_fails():
    time = np.linspace(0, 2e-9, 100)
    with pytest.raises(SpectrumError, match="outside"):
        spectrum.pulse_figures(time, np.zeros_like(time), 1.0e-9)


# ----------------------------------------------------------------------------
# Worst case over pulses
# ----------------------------------------------------------------------------

def test_worst_of_two_pulses_in_both_orders():
    time = np.linspace(0, 6e-9, 6001)
    wide = spectrum.pulse_figures(time, gaussian_cosine(time, 2.5e-9, sigma=0.2e-9), 1.0e-9)
    narrow = spectrum.pulse_figures(
        time, gaussian_cosine(time, 2.5e-9, sigma=0.4e-9, frequency=7.0e9, amplitude=0.5), 1.0e-9)

    forward = spectrum.worst_of([wide, narrow])
    backward = spectrum.worst_of([narrow, wide])
    assert forward == backward
    assert forward["bw_10db_mhz"] == pytest.approx(narrow["bandwidth_hz"] / 1e6)
    assert forward["f_low_ghz"] == pytest.approx(wide["f_low_hz"] / 1e9)
    assert forward["f_high_ghz"] == pytest.approx(wide["f_high_hz"] / 1e9)
    assert forward["vpp_mv"] == pytest.approx(narrow["vpp"] * 1e3)


def test_worst_of_nothing_fails():
    with pytest.raises(SpectrumError):
        spectrum.worst_of([])


# ----------------------------------------------------------------------------
# Pulse slots
# ----------------------------------------------------------------------------

def test_pulse_errors_count_missing_and_extra():
    time = np.linspace(0, 34e-9, 34001)
    period = 10e-9
    clock = ((time % period) >= period / 2).astype(float)
    rising = spectrum.rising_edges(time, clock, 0.5)
    falling = spectrum.falling_edges(time, clock, 0.5)
    assert len(rising) == 3 and len(falling) == 3

    sent = [1, 0, 1]
    wave = sum(gaussian_cosine(time, edge + 1.0e-9) for edge, bit in zip(rising, sent) if bit)
    assert spectrum.pulse_errors(time, wave, rising, falling, sent, 0.2) == 0
    assert spectrum.pulse_errors(time, wave, rising, falling, [1, 1, 1], 0.2) == 1
    assert spectrum.pulse_errors(time, wave, rising, falling, [0, 0, 1], 0.2) == 1

    extra = wave + gaussian_cosine(time, falling[0] + 1.0e-9)
    assert spectrum.pulse_errors(time, extra, rising, falling, sent, 0.2) == 1

    with pytest.raises(SpectrumError, match="edges"):
        spectrum.pulse_errors(time, wave, rising, falling, [1, 0], 0.2)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def test_raw_round_trip(tmp_path):
    path = tmp_path / "good.raw"
    time = np.linspace(0, 1e-9, 11)
    write_binary_raw(path, {"time": time, "v(outp)": np.sin(time * 1e9)})
    vectors = read_raw(path)
    assert np.allclose(vectors["time"], time)
    assert np.allclose(vectors["v(outp)"], np.sin(time * 1e9))


def test_cut_raw_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    time = np.linspace(0, 1e-9, 11)
    write_binary_raw(path, {"time": time, "v(outp)": time})
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(RawFileError, match="bytes"):
        read_raw(path)


def test_garbled_raw_file_fails():
    with pytest.raises(RawFileError):
        read_raw("tests/cases/garbled.raw")


def test_garbled_ascii_raw_file_fails():
    with pytest.raises(RawFileError, match="garbled"):
        read_raw("tests/cases/garbled_ascii.raw")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


# ----------------------------------------------------------------------------
# Amplitude steps
# ----------------------------------------------------------------------------

def test_steps_of_known_swings():
    from bobsled.steps import step_figures
    swings = [[0.4, 0.4], [0.2, 0.1], [0.1, 0.05], [0.05, 0.025]]
    table = step_figures(swings)
    assert table["step_0_6_db"][0] == pytest.approx(6.0206, abs=1e-3)
    assert table["step_0_6_db"][1] == pytest.approx(12.0412, abs=1e-3)
    assert table["step_6_12_db"] == pytest.approx([6.0206, 6.0206], abs=1e-3)


def test_worst_step_in_both_orders():
    from bobsled.steps import worst_step
    assert worst_step([5.0, 7.5]) == 7.5
    assert worst_step([7.5, 5.0]) == 7.5
    assert worst_step([4.0, 6.5]) == 4.0
    assert worst_step([6.5, 4.0]) == 4.0
    with pytest.raises(ValueError):
        worst_step([])


# ----------------------------------------------------------------------------
# Whole-chain figures from a raw file
# ----------------------------------------------------------------------------

def chain_raw(path, sent, extra_falling=False):
    time = np.linspace(0, 34e-9, 34001)
    period = 10e-9
    clock = 1.2 * ((time % period) >= period / 2)
    rising = spectrum.rising_edges(time, clock, 0.6)
    falling = spectrum.falling_edges(time, clock, 0.6)
    wave = np.zeros_like(time)
    for edge, bit in zip(rising, sent):
        if bit:
            wave += 0.2 * gaussian_cosine(time, edge + 1.0e-9)
    if extra_falling:
        wave += 0.2 * gaussian_cosine(time, falling[0] + 1.0e-9)
    write_binary_raw(path, {"time": time, "v(xb.outp)": 0.6 + wave / 2,
                            "v(xb.outn)": 0.6 - wave / 2, "v(xb.clk)": clock})


def test_chain_figures_of_a_known_frame(tmp_path):
    from bobsled.chain import chain_figures
    path = tmp_path / "frame.raw"
    chain_raw(path, [1, 0, 1])
    errors, pulses = chain_figures(path, [1, 0, 1], 1.2)
    assert errors == 0
    assert len(pulses) == 2
    assert pulses[0]["bandwidth_hz"] == pytest.approx(analytic_width(SIGMA), rel=0.01)

    errors, _ = chain_figures(path, [1, 1, 1], 1.2)
    assert errors == 1
    chain_raw(path, [1, 0, 1], extra_falling=True)
    errors, _ = chain_figures(path, [1, 0, 1], 1.2)
    assert errors == 1


def burst_raw(path, amplitudes):
    time = np.linspace(0, 64e-9, 64001)
    period = 10e-9
    clock = 1.2 * ((time % period) >= period / 2)
    rising = spectrum.rising_edges(time, clock, 0.6)
    wave = np.zeros_like(time)
    for edge, amplitude in zip(rising, amplitudes):
        wave += amplitude * gaussian_cosine(time, edge + 1.0e-9)
    write_binary_raw(path, {"time": time, "v(xb.outp)": 0.6 + wave / 2,
                            "v(xb.outn)": 0.6 - wave / 2, "v(xb.clk)": clock})


def test_memory_figures_of_a_known_burst(tmp_path):
    from bobsled.chain import chain_figures, memory_figures
    path = tmp_path / "pulse.raw"
    burst_raw(path, [0.2, 0.2, 0.22, 0.2, 0.2, 0.25])
    errors, pulses = chain_figures(path, [1, 1], 1.2, train=4)
    assert errors == 0 and len(pulses) == 2
    memory = memory_figures(path, [1, 1], 1.2, 4)
    assert memory["memory_idle_db"] == pytest.approx(20 * math.log10(1.1), abs=0.05)
    assert memory["memory_rate_db"] == pytest.approx(20 * math.log10(1.25), abs=0.05)


def test_memory_figures_need_their_pulses(tmp_path):
    from bobsled.chain import chain_figures, memory_figures
    path = tmp_path / "pulse.raw"
    burst_raw(path, [0.2, 0.2, 0.2, 0.2, 0.2, 0.0])
    errors, _ = chain_figures(path, [1, 1], 1.2, train=4)
    assert errors == 1
    with pytest.raises(SpectrumError, match="missing"):
        memory_figures(path, [1, 1], 1.2, 4)
    with pytest.raises(SpectrumError, match="follows another"):
        memory_figures(path, [1, 0], 1.2, 4)
    with pytest.raises(SpectrumError, match="burst of 3"):
        memory_figures(path, [1, 1], 1.2, 3)


def test_chain_without_its_vectors_fails(tmp_path):
    from bobsled.chain import chain_figures
    path = tmp_path / "bare.raw"
    write_binary_raw(path, {"time": np.linspace(0, 1e-9, 11), "v(out)": np.zeros(11)})
    with pytest.raises(RawFileError, match="lacks"):
        chain_figures(path, [1], 1.2)


def test_gate_widths_of_two_pulses(tmp_path):
    from bobsled.chain import gate_widths
    time = np.linspace(0, 2e-9, 2001)
    gate = np.where((time > 0.2e-9) & (time < 0.285e-9), 1.2, 0.0)
    gate += np.where((time > 1.2e-9) & (time < 1.29e-9), 1.2, 0.0)
    widths = gate_widths({"time": time, "v(gsw)": gate}, "v(gsw)", "v(gsw)", 1.2)
    assert widths == pytest.approx([85e-12, 90e-12], abs=2e-12)
    assert gate_widths({"time": time, "v(gsw)": 0 * gate}, "v(gsw)", "v(gsw)", 1.2) == []
    with pytest.raises(RawFileError, match="lacks"):
        gate_widths({"time": time}, "v(gsw)", "v(gsw)", 1.2)


def test_gate_widths_of_two_series_switches():
    from bobsled.chain import gate_widths
    time = np.linspace(0, 2e-9, 2001)
    start = np.where(time > 0.3e-9, 1.2, 0.0)
    stop = np.where(time < 0.385e-9, 1.2, 0.0)
    widths = gate_widths({"time": time, "a": start, "b": stop}, "a", "b", 1.2)
    assert widths == pytest.approx([85e-12], abs=2e-12)
    assert gate_widths({"time": time, "a": start, "b": stop}, "b", "a", 1.2) == []
    late = np.where(time > 1.0e-9, 1.2, 0.0)
    assert gate_widths({"time": time, "a": late, "b": stop}, "a", "b", 1.2) == []
