import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header_line, names = lines[0]
    if _is_number(names[0]):
        raise WaveformError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if names[0] != scale:
        raise WaveformError(f"{path}: first column is {names[0]!r}, not {scale}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names (set wr_singlescale before wrdata)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if len(rows) < 3:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 3 needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite value in data")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise WaveformError(f"{path}: {scale} not increasing after {table[bad, 0]:.6e}")

    return {name: table[:, column] for column, name in enumerate(names)}


def column(data, name):
    """Look a vector up by its name, or by v(name) as ngspice may write it."""
    for key in (name, f"v({name})"):
        if key in data:
            return data[key]
    raise WaveformError(f"no column {name!r}, file has {', '.join(data)}")


def check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError("time and value arrays differ in shape")
    if len(t) < 2:
        raise WaveformError("fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time not strictly increasing")
    return t, v


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_edge(edge):
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge must be 'rise' or 'fall', not {edge!r}")


def _crossing_intervals(v, level, edge):
    above = v >= level
    if edge == "rise":
        return np.flatnonzero(~above[:-1] & above[1:])
    return np.flatnonzero(above[:-1] & ~above[1:])


def _interpolate(t, v, level, index):
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings(t, v, level, edge):
    """Times where v crosses level, linearly interpolated between samples."""
    _check_edge(edge)
    t, v = check_trace(t, v)
    return _interpolate(t, v, level, _crossing_intervals(v, level, edge))


def edges(t, v, level, edge, hysteresis):
    """Crossings of level that also pass the band level +- hysteresis/2.

    Each edge is placed at the last crossing of level before the far side of
    the band is reached, so chatter near the threshold gives one edge.
    """
    _check_edge(edge)
    t, v = check_trace(t, v)
    if not np.isfinite(hysteresis) or hysteresis < 0:
        raise WaveformError(f"hysteresis must be zero or positive, not {hysteresis}")

    high = v >= level + hysteresis / 2
    low = v < level - hysteresis / 2
    if edge == "fall":
        high, low = low, high

    # STATE WITH MEMORY
    settled = high | low
    index = np.arange(len(v))
    last_settled = np.maximum.accumulate(np.where(settled, index, -1))
    state_high = np.where(last_settled >= 0, high[np.maximum(last_settled, 0)], False)
    state_known = last_settled >= 0

    # LOW TO HIGH TRANSITIONS
    arrive = np.flatnonzero(high[1:] & state_known[:-1] & ~state_high[:-1]) + 1
    depart = last_settled[arrive - 1]

    # LAST LEVEL CROSSING IN EACH TRANSITION
    intervals = _crossing_intervals(v, level, edge)
    position = np.searchsorted(intervals, arrive, side="left") - 1
    if np.any(position < 0) or np.any(intervals[np.maximum(position, 0)] < depart):
        raise WaveformError("transition without a level crossing")
    return _interpolate(t, v, level, intervals[position])
