# ----------------------------------------------------------------------------
# spectrum.py    Energy spectrum and band figures of each pulse
# ----------------------------------------------------------------------------

import numpy as np

# ----------------------------------------------------------------------------
# Measurement settings
# ----------------------------------------------------------------------------

SAMPLE_S      = 1e-12                  # resampling step
GRID_HZ       = 10e6                   # frequency grid, holds 0.96 and 1.61 GHz exactly
WINDOW_S      = 4e-9                   # window cut around each pulse
LEAD_S        = 0.5e-9                 # window start before the clock edge
UWB_BAND_HZ   = (3.1e9, 10.6e9)
GPS_BAND_HZ   = (0.96e9, 1.61e9)
EDGE_DB       = -10.0


class SpectrumError(ValueError):
    pass


def resample(time, value, start, stop, step=SAMPLE_S):
    """Cut [start, stop) from a transient and resample it on a uniform grid."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise SpectrumError("time and value must be equal 1-D arrays of two or more points")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time is not monotonic")
    if stop <= start:
        raise SpectrumError("window stop lies before its start")
    if start < time[0] or stop > time[-1]:
        raise SpectrumError(f"window {start:.4g} to {stop:.4g} s is outside the run "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + step * np.arange(int(round((stop - start) / step)))
    return grid, np.interp(grid, time, value)


def energy_spectrum(samples, step=SAMPLE_S, grid=GRID_HZ):
    """One-sided energy spectral density (V^2 s/Hz) on a grid of multiples of `grid`."""
    samples = np.asarray(samples, dtype=float)
    length = int(round(1.0 / (grid * step)))
    if samples.size > length:
        raise SpectrumError("window is longer than the padded length")
    # Zero-pad to 1/grid (100 ns for 10 MHz) so that every bin lands on the grid.
    spectrum = np.fft.rfft(samples, n=length) * step
    frequency = np.fft.rfftfreq(length, d=step)
    density = 2.0 * np.abs(spectrum) ** 2
    return frequency, density


def band_figures(frequency, density, band=UWB_BAND_HZ, reject=GPS_BAND_HZ, edge_db=EDGE_DB):
    """In-band peak, -10 dB edges, width and rejection of one energy spectrum."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if band[0] >= band[1] or reject[0] >= reject[1]:
        raise SpectrumError("a band is given with its edges swapped")
    if frequency.shape != density.shape or frequency.size < 3:
        raise SpectrumError("frequency and density must be equal arrays")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise SpectrumError("density holds negative or non-finite values")

    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise SpectrumError("the grid holds no point of the band")
    peak_index = np.flatnonzero(inside)[np.argmax(density[inside])]
    peak = density[peak_index]
    if peak <= 0:
        raise SpectrumError("the spectrum is zero in the band")

    level = peak * 10 ** (edge_db / 10)
    low = _edge(frequency, density, peak_index, level, -1)
    high = _edge(frequency, density, peak_index, level, +1)

    in_reject = (frequency >= reject[0] - 1e-3) & (frequency <= reject[1] + 1e-3)
    if not np.any(in_reject):
        raise SpectrumError("the grid holds no point of the rejection band")
    worst = np.max(density[in_reject])
    rejection = np.inf if worst == 0 else 10 * np.log10(peak / worst)

    return {
        "peak_hz": frequency[peak_index],
        "peak_density": peak,
        "f_low_hz": low,
        "f_high_hz": high,
        "bandwidth_hz": high - low,
        "rejection_db": rejection,
    }


def _edge(frequency, density, start, level, direction):
    """First crossing of `level` walking from the peak; linear in dB between bins."""
    index = start
    while 0 <= index + direction < frequency.size:
        following = index + direction
        if density[following] < level:
            upper = 10 * np.log10(density[index])
            lower = 10 * np.log10(max(density[following], 1e-300))
            target = 10 * np.log10(level)
            share = (upper - target) / (upper - lower)
            return frequency[index] + share * (frequency[following] - frequency[index])
        index = following
    raise SpectrumError("the spectrum never falls 10 dB below its peak on one side")


def pulse_figures(time, differential, edge_time):
    """Band figures and peak-to-peak swing of the pulse following one clock edge."""
    grid, samples = resample(time, differential, edge_time - LEAD_S, edge_time - LEAD_S + WINDOW_S)
    samples = samples - np.mean(samples[: int(0.3e-9 / SAMPLE_S)])
    frequency, density = energy_spectrum(samples)
    figures = band_figures(frequency, density)
    figures["vpp"] = float(np.max(samples) - np.min(samples))
    return figures


def worst_of(figures):
    """Worst value of each figure over several pulses, whatever their order."""
    if not figures:
        raise SpectrumError("no pulse to judge")
    return {
        "bw_10db_mhz":  min(item["bandwidth_hz"] for item in figures) / 1e6,
        "f_low_ghz":    min(item["f_low_hz"] for item in figures) / 1e9,
        "f_high_ghz":   max(item["f_high_hz"] for item in figures) / 1e9,
        "rejection_db": min(item["rejection_db"] for item in figures),
        "vpp_mv":       min(item["vpp"] for item in figures) * 1e3,
        "peak_ghz_min": min(item["peak_hz"] for item in figures) / 1e9,
        "peak_ghz_max": max(item["peak_hz"] for item in figures) / 1e9,
    }


def rising_edges(time, clock, threshold):
    """Times at which the clock rises through `threshold`."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    below = clock < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    share = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


def falling_edges(time, clock, threshold):
    return rising_edges(time, -np.asarray(clock, dtype=float), -threshold)


def slot_swing(time, differential, edge_time):
    """Peak-to-peak of the output in the slot after one clock edge."""
    time = np.asarray(time, dtype=float)
    select = (time >= edge_time) & (time <= edge_time + WINDOW_S - LEAD_S)
    if np.count_nonzero(select) < 2:
        raise SpectrumError(f"no samples after the edge at {edge_time:.4g} s")
    part = np.asarray(differential, dtype=float)[select]
    return float(np.max(part) - np.min(part))


def pulse_errors(time, differential, rising, falling, bits, threshold):
    """Slots whose pulse is missing (bit 1) or extra (bit 0, or any falling edge)."""
    if len(rising) != len(bits):
        raise SpectrumError(f"{len(rising)} rising clock edges for {len(bits)} bits")
    errors = 0
    for edge, bit in zip(rising, bits):
        present = slot_swing(time, differential, edge) > threshold
        errors += int(present != bool(bit))
    for edge in falling:
        errors += int(slot_swing(time, differential, edge) > threshold)
    return errors
