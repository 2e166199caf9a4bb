import numpy


class RawError(ValueError):
    pass


# HEADER

def read_raw(path):
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error

    fields, names, form, data = _split_header(content, path)

    flags = fields.get("flags", "").split()
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not supported")
    if "real" not in flags:
        raise RawError(f"{path}: flags '{fields.get('flags', '')}' do not say real")

    count = _count(fields, "no. variables", path)
    points = _count(fields, "no. points", path)
    if count < 1:
        raise RawError(f"{path}: no variables")
    if len(names) != count:
        raise RawError(f"{path}: header lists {len(names)} variables, No. Variables says {count}")

    if form == "binary":
        table = _binary(data, count, points, path)
    else:
        table = _ascii(data, count, points, path)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _split_header(content, path):
    fields = {}
    names = []
    in_variables = False
    position = 0

    while position < len(content):
        end = content.find(b"\n", position)
        if end < 0:
            break
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if colon and key in ("binary", "values"):
            if value.strip():
                raise RawError(f"{path}: unexpected text after '{key}:'")
            if "flags" not in fields:
                raise RawError(f"{path}: header has no Flags line")
            return fields, names, "binary" if key == "binary" else "ascii", content[position:]

        if in_variables and line[:1].isspace():
            names.append(_variable(line, len(names), path))
            continue
        in_variables = False

        if not colon:
            raise RawError(f"{path}: malformed header line '{line}'")
        if key == "variables":
            in_variables = True
            if value.strip():
                names.append(_variable(value, len(names), path))
            continue
        if key in fields and key in ("flags", "no. variables", "no. points"):
            raise RawError(f"{path}: more than one plot, or a repeated '{key}' line")
        fields[key] = value.strip()

    raise RawError(f"{path}: no 'Binary:' or 'Values:' line ends the header")


def _variable(line, index, path):
    parts = line.split()
    if len(parts) < 3 or parts[0] != str(index):
        raise RawError(f"{path}: malformed variable line '{line.strip()}'")
    return parts[1].lower()


def _count(fields, key, path):
    if key not in fields:
        raise RawError(f"{path}: header has no '{key}' line")
    text = fields[key]
    if not text.isdigit():
        raise RawError(f"{path}: '{key}' is not a count: '{text}'")
    return int(text)


# DATA

def _binary(data, count, points, path):
    size = count * points * 8
    if len(data) < size:
        raise RawError(f"{path}: binary data is truncated, {len(data)} of {size} bytes")
    if len(data) > size:
        raise RawError(f"{path}: {len(data) - size} bytes follow the data, more than one plot is not supported")
    return numpy.frombuffer(data, dtype="<f8").reshape(points, count)


def _ascii(data, count, points, path):
    tokens = data.decode("latin-1").split()
    size = points * (count + 1)
    if len(tokens) < size:
        raise RawError(f"{path}: ascii data is truncated, {len(tokens)} of {size} fields")
    if len(tokens) > size:
        raise RawError(f"{path}: text follows the data, more than one plot is not supported")

    table = numpy.empty((points, count))
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: point {point} is numbered '{row[0]}'")
        try:
            table[point] = [float(value) for value in row[1:]]
        except ValueError as error:
            raise RawError(f"{path}: point {point} holds a value that is not a real number") from error
    return table
