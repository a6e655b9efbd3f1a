"""ngspice raw files: the header, and real data in binary or ASCII form."""
import numpy as np


class RawFileError(ValueError):
    pass


def _header(text_lines):
    fields = {}
    for line in text_lines:
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    return fields


def read(path):
    """Return a dict of numpy arrays, one for each vector, keyed by its name in lower case."""
    with open(path, "rb") as handle:
        blob = handle.read()

    header = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        try:
            line = blob[position:end].decode("ascii")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: header is not text") from None
        position = end + 1
        if line.strip().lower() in ("binary:", "values:"):
            data_form = line.strip().lower()[:-1]
            break
        header.append(line)

    variables_at = next((i for i, line in enumerate(header) if line.lower().startswith("variables:")), None)
    if variables_at is None:
        raise RawFileError(f"{path}: no Variables section")
    fields = _header(header[:variables_at])
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not a transient")

    names = []
    for line in header[variables_at + 1:variables_at + 1 + count]:
        parts = line.split()
        if len(parts) < 3 or not parts[0].isdigit():
            raise RawFileError(f"{path}: bad variable line {line!r}")
        names.append(parts[1].lower())
    if len(names) != count or count == 0 or points == 0:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} announced, {points} points")

    if data_form == "binary":
        expected = count * points * 8
        payload = blob[position:position + expected]
        if len(payload) != expected:
            raise RawFileError(f"{path}: truncated, {len(payload)} of {expected} data bytes")
        table = np.frombuffer(payload, dtype="<f8").reshape(points, count)
    else:
        table = _ascii_values(path, blob[position:], count, points)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _ascii_values(path, body, count, points):
    tokens = body.decode("ascii", errors="replace").split()
    table = np.empty((points, count))
    position = 0
    for point in range(points):
        if position >= len(tokens) or tokens[position] != str(point):
            raise RawFileError(f"{path}: truncated or garbled at point {point}")
        position += 1
        if position + count > len(tokens):
            raise RawFileError(f"{path}: truncated at point {point}")
        try:
            table[point] = [float(token) for token in tokens[position:position + count]]
        except ValueError:
            raise RawFileError(f"{path}: garbled value at point {point}") from None
        position += count
    return table


def write(path, vectors, title="patleak", plotname="Transient Analysis"):
    """Write real vectors as a binary raw file; the first one is the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name], dtype="<f8") for name in names]
    points = len(columns[0])
    lines = [f"Title: {title}", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("ascii"))
        handle.write(np.column_stack(columns).astype("<f8").tobytes())
