"""Line amplitudes, carrier, rejection, detector error and power from transient waveforms."""

import numpy as np

from . import FC_HZ, PERIOD_S, TS_S

LOAD_OHM = 100.0
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class MeasurementError(ValueError):
    pass


def window(kind, count):
    if kind == "rectangular":
        return np.ones(count)
    if kind == "blackman-harris":
        phase = 2 * np.pi * np.arange(count) / count
        a0, a1, a2, a3 = BLACKMAN_HARRIS
        return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)
    raise MeasurementError(f"unknown window {kind}")


def grid(start, stop, step):
    count = int(round((stop - start) / step))
    if count < 16:
        raise MeasurementError("a window needs at least 16 points")
    return start + step * np.arange(count)


def resample(time, values, times):
    if times[0] < time[0] or times[-1] > time[-1]:
        raise MeasurementError(
            f"window {times[0]:.4g} to {times[-1]:.4g} s is outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(times, time, values)


def line(times, values, frequency, kind="rectangular"):
    """Complex peak amplitude of the line at frequency, on a uniform grid."""
    weights = window(kind, len(times))
    rotor = np.exp(-2j * np.pi * frequency * times)
    return 2 * np.sum(values * weights * rotor) / np.sum(weights)


def carrier_dbm(time, outp, outn, start, periods=12, step=TS_S / 72):
    """Carrier line at fc of the differential load voltage into 100 ohm.

    The rectangular window spans whole common periods (4 Ts), over which
    the full tone and the LO repeat together.
    """
    if periods < 12:
        raise MeasurementError("the carrier window needs 12 or more common periods")
    times = grid(start, start + periods * PERIOD_S, step)
    differential = resample(time, outp - outn, times)
    amplitude = abs(line(times, differential, FC_HZ))
    power_w = amplitude**2 / (2 * LOAD_OHM)
    if power_w <= 0:
        raise MeasurementError("no carrier")
    return 10 * np.log10(power_w / 1e-3)


def held_codes(codes, first_edge, times, sample_period=TS_S):
    """Code sequence held for Ts from each edge, sampled at times."""
    index = np.floor((times - first_edge) / sample_period).astype(int)
    if index.min() < 0 or index.max() >= len(codes):
        raise MeasurementError("the window runs outside the code sequence")
    return np.asarray(codes, dtype=float)[index]


def transfer(time, voltage, codes, first_edge, frequencies, start, stop, step=TS_S / 72):
    """H = V / D under one Blackman-Harris window, D the applied code spectrum held for Ts."""
    times = grid(start, stop, step)
    v = resample(time, voltage, times)
    d = held_codes(codes, first_edge, times)
    result = []
    for frequency in frequencies:
        code_line = line(times, d, frequency, "blackman-harris")
        if abs(code_line) == 0:
            raise MeasurementError(f"the codes have no line at {frequency:.6g} Hz")
        result.append(line(times, v, frequency, "blackman-harris") / code_line)
    return np.array(result)


def rejection_db(h_carrier, h_offset):
    return 20 * np.log10(abs(h_carrier) / abs(h_offset))


def detector_error_db(reading_zero, reading_full, reading_half, carrier_full_dbm, carrier_half_dbm):
    """Half-density reading against its carrier, calibrated on the full tone (P = k (R - R_zero))."""
    shift_full = reading_full - reading_zero
    shift_half = reading_half - reading_zero
    if shift_full == 0 or shift_half / shift_full <= 0:
        raise MeasurementError("the detector readings do not shift with power")
    return 10 * np.log10(shift_half / shift_full) - (carrier_half_dbm - carrier_full_dbm)


def mean_power_mw(time, supply_current, supply_volts, start, stop):
    """Mean power delivered by a supply source (ngspice current convention: into the + node)."""
    return 1e3 * mean_between(time, -supply_volts * supply_current, start, stop)


def crossings(time, difference, start=None, stop=None):
    """Times where difference changes sign, by linear interpolation."""
    sign = np.sign(difference)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    t0, t1 = time[index], time[index + 1]
    d0, d1 = difference[index], difference[index + 1]
    times = t0 - d0 * (t1 - t0) / (d1 - d0)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def nearest_offsets(edges, boundaries):
    """Signed time from the nearest boundary to each edge, negative when the edge comes first."""
    boundaries = np.sort(np.asarray(boundaries))
    if len(boundaries) == 0 or len(edges) == 0:
        raise MeasurementError("no edges or no boundaries to compare")
    offsets = []
    for edge in edges:
        distances = edge - boundaries
        offsets.append(distances[np.argmin(np.abs(distances))])
    return np.array(offsets)


def mean_between(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError("the averaging window holds fewer than two points")
    t = time[inside]
    return np.trapezoid(values[inside], t) / (t[-1] - t[0])
