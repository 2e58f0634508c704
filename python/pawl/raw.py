"""Reader for ngspice raw files, binary and ASCII."""

from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, cut short or not in ngspice's format."""


def _header_value(lines, key, path):
    for line in lines:
        if line.lower().startswith(key.lower() + ":"):
            return line.split(":", 1)[1].strip()
    raise RawError(f"{path}: no '{key}:' line in the header")


def read(path, plot=None):
    """Return {name: array} of the first plot in the file, or of the plot whose name contains `plot`.

    Complex data (ac, noise with an ac sweep) comes back as complex arrays.
    Names are lower case, as ngspice writes them (v(bp), i(vsense), frequency).
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots = []
    offset = 0
    while offset < len(data):
        plot_data, offset = _read_plot(data, offset, path)
        plots.append(plot_data)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    if plot is None:
        return plots[0][1]
    for name, vectors in plots:
        if plot.lower() in name.lower():
            return vectors
    raise RawError(f"{path}: no plot named like '{plot}' (found {', '.join(name for name, _ in plots)})")


def _read_plot(data, offset, path):
    marker = None
    for candidate in (b"Binary:\n", b"Values:\n"):
        at = data.find(candidate, offset)
        if at >= 0 and (marker is None or at < marker[0]):
            marker = (at, candidate)
    if marker is None:
        raise RawError(f"{path}: no 'Binary:' or 'Values:' section")
    start, kind = marker
    try:
        header = data[offset:start].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not text") from None
    lines = [line.strip() for line in header.splitlines() if line.strip()]
    plotname = _header_value(lines, "Plotname", path)
    flags = _header_value(lines, "Flags", path).lower()
    try:
        count = int(_header_value(lines, "No. Variables", path))
        points = int(_header_value(lines, "No. Points", path))
    except ValueError:
        raise RawError(f"{path}: variable or point count is not a number") from None
    names = []
    at = [n for n, line in enumerate(lines) if line.lower().startswith("variables:")]
    if not at:
        raise RawError(f"{path}: no 'Variables:' list")
    for line in lines[at[0] + 1:at[0] + 1 + count]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise RawError(f"{path}: garbled variable line '{line}'")
        names.append(words[1].lower())
    if len(names) != count or count == 0 or points == 0:
        raise RawError(f"{path}: expected {count} variables and {points} points, found {len(names)} names")
    is_complex = "complex" in flags
    body = start + len(kind)
    if kind == b"Binary:\n":
        width = 16 if is_complex else 8
        size = count * points * width
        if len(data) < body + size:
            raise RawError(f"{path}: binary data cut short ({len(data) - body} of {size} bytes)")
        values = np.frombuffer(data[body:body + size], dtype="<f8")
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
        end = body + size
    else:
        table, end = _read_ascii(data, body, count, points, is_complex, path)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds NaN or infinite values")
    vectors = {name: table[:, n] for n, name in enumerate(names)}
    if is_complex and names[0] in ("frequency", "time"):
        vectors[names[0]] = vectors[names[0]].real
    return (plotname, vectors), end


def _read_ascii(data, body, count, points, is_complex, path):
    end = data.find(b"Title:", body)
    end = len(data) if end < 0 else end
    words = data[body:end].decode("ascii", errors="replace").split()
    per_point = count + 1
    needed = points * per_point
    if len(words) < needed:
        raise RawError(f"{path}: ASCII data cut short ({len(words)} of {needed} fields)")
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        row = words[point * per_point:(point + 1) * per_point]
        if row[0] != str(point):
            raise RawError(f"{path}: garbled ASCII data at point {point}")
        try:
            if is_complex:
                table[point] = [complex(*map(float, word.split(","))) for word in row[1:]]
            else:
                table[point] = [float(word) for word in row[1:]]
        except (ValueError, TypeError):
            raise RawError(f"{path}: unreadable number at point {point}") from None
    return table, end
