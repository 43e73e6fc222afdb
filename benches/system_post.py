"""Carrier, supply power, detector error, edge offset and common mode of the system bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from rfdac import PERIOD_S, TS_S, bitstreams, spectrum  # noqa: E402

(FULL_END_S, _), (HALF_END_S, _) = bitstreams.SYSTEM_MODE_CHANGES_S
ZERO_END_S = bitstreams.SYSTEM_END_S
CARRIER_PERIODS = 12
# two periods of the half-density pattern, so its ripple averages out
READING_S = 16 * TS_S
PHASES = ["v(xdut.xnpath.g1)", "v(xdut.xnpath.g2)", "v(xdut.xnpath.g3)", "v(xdut.xnpath.g4)"]
GATES = [("v(xdut.xdac.swa_p)", "v(xdut.xdac.swa_n)"), ("v(xdut.xdac.swb_p)", "v(xdut.xdac.swb_n)")]


def phase_boundaries(record, vdd, start, stop):
    """Crossings of each phase's gate with the next one's while either is up."""
    boundaries = []
    for index, name in enumerate(PHASES):
        current = record[name]
        following = record[PHASES[(index + 1) % 4]]
        active = np.maximum(current, following) > 0.2 * vdd
        # both gates sit low between their pulses, where their difference is noise
        difference = np.where(active, current - following, np.nan)
        boundaries.extend(spectrum.crossings(record["time"], difference, start, stop))
    return np.sort(np.array(boundaries))


def dac_edges(record, start, stop):
    edges = []
    for positive, negative in GATES:
        edges.extend(spectrum.crossings(record["time"], record[positive] - record[negative], start, stop))
    return np.sort(np.array(edges))


def measure(record, vdd):
    full_start = FULL_END_S - CARRIER_PERIODS * PERIOD_S - 1e-9
    half_start = HALF_END_S - CARRIER_PERIODS * PERIOD_S - 1e-9
    time, outp, outn, test = record["time"], record["v(outp)"], record["v(outn)"], record["v(test)"]

    figures = {}
    figures["carrier_dbm"] = spectrum.carrier_dbm(time, outp, outn, full_start, CARRIER_PERIODS)
    figures["carrier_half_dbm"] = spectrum.carrier_dbm(time, outp, outn, half_start, CARRIER_PERIODS)
    figures["supply_mw"] = spectrum.mean_power_mw(
        time, record["i(vdd)"], vdd, full_start, full_start + CARRIER_PERIODS * PERIOD_S)

    readings = {}
    for name, end in (("full", FULL_END_S), ("half", HALF_END_S), ("zero", ZERO_END_S)):
        readings[name] = spectrum.mean_between(time, test, end - READING_S - 1e-9, end - 1e-9)
        figures[f"reading_{name}_v"] = readings[name]
    figures["detector_error_db"] = spectrum.detector_error_db(
        readings["zero"], readings["full"], readings["half"],
        figures["carrier_dbm"], figures["carrier_half_dbm"])

    window_stop = full_start + CARRIER_PERIODS * PERIOD_S
    offsets = spectrum.nearest_offsets(
        dac_edges(record, full_start, window_stop),
        phase_boundaries(record, vdd, full_start - 2e-9, window_stop + 2e-9))
    figures["edge_offset_ps"] = 1e12 * float(np.mean(offsets))
    figures["edge_offset_min_ps"] = 1e12 * float(np.min(offsets))
    figures["edge_offset_max_ps"] = 1e12 * float(np.max(offsets))
    figures["vcm_v"] = spectrum.mean_between(time, (outp + outn) / 2, full_start, window_stop)
    return figures

