# ----------------------------------------------------------------------------
# tail.py    Width, steering and headroom of each unit's tail pulse
# ----------------------------------------------------------------------------

import numpy as np

# the pair counts as outside the pulse while the source carries less than this
OUTSIDE_SHARE = 0.05


class TailError(ValueError):
    pass


def _cut(time, vectors, start, stop):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or np.any(np.diff(time) < 0):
        raise TailError("time must be a monotonic 1-D array of three or more points")
    arrays = []
    for vector in vectors:
        vector = np.asarray(vector, dtype=float)
        if vector.shape != time.shape:
            raise TailError("every vector must match the time axis")
        if not np.all(np.isfinite(vector)):
            raise TailError("a vector holds non-finite values")
        arrays.append(vector)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise TailError(f"window {start:.4g} to {stop:.4g} s is outside the run "
                        f"({time[0]:.4g} to {time[-1]:.4g} s)")
    select = (time >= start) & (time <= stop)
    if np.count_nonzero(select) < 3:
        raise TailError("the window holds fewer than three samples")
    return time[select], [array[select] for array in arrays]


def _crossing(time, value, level, index, direction):
    """Time at which `value` crosses `level`, walking from `index` in `direction`."""
    while 0 <= index + direction < time.size:
        following = index + direction
        if value[following] < level:
            share = (value[index] - level) / (value[index] - value[following])
            return time[index] + share * (time[following] - time[index])
        index = following
    raise TailError("the current never falls to half of its peak on one side")


def full_width(time, current, start, stop):
    """Peak and full width at half maximum of one current pulse in [start, stop]."""
    time, (current,) = _cut(time, [current], start, stop)
    peak_index, rise, fall = _half_span(time, current)
    return current[peak_index], fall - rise


def steering(time, source, outp, outn, start, stop):
    """Share of the pulse charge leaving through OUTP, and the pair's charge outside the pulse.

    `source` is the current in the current-defining device, `outp` and `outn` the
    currents of the two pair sides, all positive into their drains. The charge
    outside counts both sides while the source carries less than OUTSIDE_SHARE of
    its peak, and is returned as a fraction of the source's pulse charge.
    """
    time, (source, outp, outn) = _cut(time, [source, outp, outn], start, stop)
    peak = np.max(source)
    if peak <= 0:
        raise TailError("no positive source current in the window")
    charge = np.trapezoid(source, time)
    charge_p = np.trapezoid(outp, time)
    charge_n = np.trapezoid(outn, time)
    if charge <= 0 or charge_p + charge_n <= 0:
        raise TailError("the pulse carries no charge")
    outside = np.where(source < OUTSIDE_SHARE * peak, np.abs(outp) + np.abs(outn), 0.0)
    return charge_p / (charge_p + charge_n), np.trapezoid(outside, time) / charge


def drain_margin(time, current, vds, vdsat, start, stop):
    """Least Vds - Vdsat of the current-defining device while its current is above half of its peak."""
    time, (current, vds, vdsat) = _cut(time, [current, vds, vdsat], start, stop)
    peak = np.max(current)
    if peak <= 0:
        raise TailError("no positive current pulse in the window")
    inside = current >= peak / 2
    return float(np.min(vds[inside] - vdsat[inside]))


def _half_span(time, current):
    peak_index = int(np.argmax(current))
    peak = current[peak_index]
    if peak <= 0:
        raise TailError("no positive current pulse in the window")
    rise = _crossing(time, current, peak / 2, peak_index, -1)
    fall = _crossing(time, current, peak / 2, peak_index, +1)
    return peak_index, rise, fall


def crossing_offset(time, source, outp, outn, start, stop):
    """Time of the OUTP-to-OUTN crossing of the pair currents, from the middle of the source pulse.

    The middle is halfway between the half-maximum crossings of the source
    current. The crossing is the first fall of outp - outn through zero inside
    that span; a pulse whose halves never cross fails.
    """
    time, (source, outp, outn) = _cut(time, [source, outp, outn], start, stop)
    _, rise, fall = _half_span(time, source)
    difference = outp - outn
    inside = np.flatnonzero((time >= rise) & (time <= fall))
    if inside.size < 2:
        raise TailError("the source pulse holds fewer than two samples")
    for index in range(max(inside[0] - 1, 0), inside[-1] + 1):
        if difference[index] > 0 >= difference[index + 1]:
            share = difference[index] / (difference[index] - difference[index + 1])
            crossing = time[index] + share * (time[index + 1] - time[index])
            if rise <= crossing <= fall:
                return crossing - (rise + fall) / 2
    raise TailError("the pair currents never cross from OUTP to OUTN inside the pulse")


def rail_loss(time, source, vdd, vss, start, stop, idle):
    """Fall of the unit's rail difference VDD - VSS at the source's current peak, against idle.

    `idle` is a time before the pulse at which the rails are at rest.
    """
    if not time[0] <= idle <= time[-1]:
        raise TailError(f"idle time {idle:.4g} s is outside the run")
    rest = np.interp(idle, time, np.asarray(vdd, dtype=float) - np.asarray(vss, dtype=float))
    time, (source, vdd, vss) = _cut(time, [source, vdd, vss], start, stop)
    peak_index, _, _ = _half_span(time, source)
    return float(rest - (vdd[peak_index] - vss[peak_index]))
