"""Strict reader of ngspice wrdata tables."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of arrays keyed by the requested names plus 'time'.
    Any missing file, missing column, unparsed line, non-finite value or
    time that does not increase raises WaveformError.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines")

    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: the first column is not time")
    columns = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise WaveformError(f"{path}: no column {name}")
        columns[name] = header.index(key)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveformError(f"{path}:{number}: {len(words)} fields, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    result = {"time": time[keep]}
    for name, index in columns.items():
        result[name] = data[keep, index]
    return result


def read_codes(path):
    """Codes of a bitstream file: a generator line, then one code a line."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such bitstream file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise WaveformError(f"{path}: no generator line")
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("#"):
            continue
        if line.strip() not in ("-1", "0", "1"):
            raise WaveformError(f"{path}:{number}: '{line}' is not a code")
        codes.append(int(line))
    if not codes:
        raise WaveformError(f"{path}: no codes")
    return np.array(codes)


def read_events(path, names):
    """Changes of digital nodes from an ngspice eprint table, as {name: [(time, level), ...]}.

    Every row must hold a time and a 0 or 1 for each node; an unknown or
    floating state, a missing node, an unparsed line or any message of the
    event simulation raises WaveformError.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such event file")
    lines = [line.strip() for line in path.read_text().splitlines()]
    if "Time or Step" not in lines:
        raise WaveformError(f"{path}: no eprint table")
    start = lines.index("Time or Step") + 1
    header = []
    while start < len(lines) and lines[start]:
        header.append(lines[start].lower())
        start += 1
    if header != [name.lower() for name in names]:
        raise WaveformError(f"{path}: nodes {header}, expected {list(names)}")

    if "**** Messages ****" not in lines[start:]:
        raise WaveformError(f"{path}: the table has no end")
    stop = lines.index("**** Messages ****", start)
    ending = lines[stop + 1:]
    messages = ending[:ending.index("**** Statistics ****")] if "**** Statistics ****" in ending else ending
    if any(messages):
        raise WaveformError(f"{path}: the event simulation says {' '.join(line for line in messages if line)}")

    changes = {name: [] for name in names}
    for number, line in enumerate(lines[start:stop], start=start + 1):
        if not line:
            continue
        words = line.split()
        if len(words) != len(names) + 1:
            raise WaveformError(f"{path}:{number}: {len(words)} fields, expected {len(names) + 1}")
        try:
            time = float(words[0])
        except ValueError:
            raise WaveformError(f"{path}:{number}: '{words[0]}' is not a time") from None
        for name, state in zip(names, words[1:]):
            if state[0] not in "01":
                raise WaveformError(f"{path}:{number}: {name} is {state}")
            level = int(state[0])
            if not changes[name] or changes[name][-1][1] != level:
                if changes[name] and time <= changes[name][-1][0]:
                    raise WaveformError(f"{path}:{number}: time goes backwards")
                changes[name].append((time, level))
    if any(not events or events[0][0] != 0.0 for events in changes.values()):
        raise WaveformError(f"{path}: no state at time 0")
    return changes
