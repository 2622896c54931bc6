"""ngspice raw files"""

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return {vector name: array} of the first real plot in an ngspice raw file (binary or ASCII)."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    header, names, count, points, flags = {}, [], None, None, ""
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends before the data")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if count is None:
                raise RawError(f"{path}: variables come before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: a garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
        header[key] = value.strip()
    if "complex" in flags:
        raise RawError(f"{path}: a complex plot, where a transient was expected")
    if not names or points is None or points < 2:
        raise RawError(f"{path}: no vectors or no points")
    if key == "binary":
        size = count * points * 8
        if len(data) - position < size:
            raise RawError(f"{path}: {len(data) - position} bytes of data, where {size} were announced")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    else:
        words = data[position:].decode("latin-1").split()
        try:
            numbers = [float(word) for index, word in enumerate(words) if index % (count + 1) != 0]
        except ValueError:
            raise RawError(f"{path}: a value that is no number") from None
        if len(numbers) < count * points:
            raise RawError(f"{path}: fewer values than announced")
        table = np.array(numbers[: count * points]).reshape(points, count)
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: a value that is not finite")
    if np.any(np.diff(vectors[names[0]]) < 0):
        raise RawError(f"{path}: the time axis runs backwards")
    return vectors


def write(path, vectors):
    """Write real vectors (time first) as an ngspice binary raw file."""
    names = list(vectors)
    lines = ["Title: written by scripts/rawfile.py", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], float) for name in names])
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\nBinary:\n").encode())
        stream.write(table.astype("<f8").tobytes())
