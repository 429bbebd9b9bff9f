"""ngspice raw files and edge times."""
import pathlib

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_raw(path):
    """Read a binary or ASCII ngspice raw file of one real transient plot into a dict of arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    data = path.read_bytes()
    names, points, count, binary, offset = [], None, None, None, None
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode("ascii", errors="replace")
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise WaveformError(f"{path}: complex data is not a transient")
        if key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if count is None:
                raise WaveformError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii").split()
                position = end + 1
                if len(fields) < 3:
                    raise WaveformError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            offset = position
            break
    if not names or points is None or offset is None:
        raise WaveformError(f"{path}: not an ngspice raw file")
    if binary:
        size = points * len(names) * 8
        if len(data) - offset < size:
            raise WaveformError(f"{path}: cut short ({len(data) - offset} of {size} bytes)")
        table = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=offset)
        table = table.reshape(points, len(names))
    else:
        tokens = data[offset:].decode("ascii", errors="replace").split()
        if len(tokens) != points * (len(names) + 1):
            raise WaveformError(f"{path}: ASCII values do not fill {points} points")
        try:
            table = np.array(tokens, dtype=float).reshape(points, len(names) + 1)[:, 1:]
        except ValueError as error:
            raise WaveformError(f"{path}: garbled ASCII values") from error
    waves = {name: table[:, index].copy() for index, name in enumerate(names)}
    time = waves.get("time")
    if time is None or len(time) < 2 or np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: no rising time axis")
    return waves


def require(waves, names):
    """Fail unless the record holds every named vector."""
    missing = [name for name in names if name not in waves]
    if missing:
        raise WaveformError(f"waveform lacks {', '.join(missing)}")


def crossings(time, value, level, direction):
    """Interpolated times where value crosses level; direction +1 rising, -1 falling."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, when):
    return float(np.interp(when, time, value))


def read_schedule(path, required):
    """A deck's schedule file of 'key value ...' lines, each value a number."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"no schedule file {path}")
    schedule = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            schedule[fields[0]] = [float(item) for item in fields[1:]]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: garbled line '{line}'") from error
    for key in required:
        if not schedule.get(key):
            raise WaveformError(f"{path}: no '{key}' line")
    return schedule
