# ------------------------------------------------------------------
# rawfile.py  Reader for ngspice raw files
# ------------------------------------------------------------------

import re

import numpy as np

from pipadrive.measure import MeasurementError


class RawFileError(MeasurementError):
    pass


# Types that ngspice 45 writes in the Variables section
VECTOR_TYPES = frozenset({
    "notype", "time", "frequency", "voltage", "current",
    "voltage-density", "current-density",
    "voltage^2-density", "current^2-density", "voltage^2", "current^2",
    "pole", "zero", "s-param", "temp-sweep", "res-sweep",
    "impedance", "admittance", "power", "phase", "decibel",
    "capacitance", "charge", "temperature",
})

HEADER_LINE = re.compile(rb"^([A-Za-z][A-Za-z. ]*):(.*)$")


class Plot:
    """One analysis: vectors by lower-case name, the first one its scale."""

    def __init__(self, title, name, vectors, types, scale):
        self.title = title
        self.name = name
        self.vectors = vectors
        self.types = types
        self.scale = scale

    def __repr__(self):
        return f"Plot({self.name!r}, {len(self.vectors)} vectors)"


def vector(plot, name):
    key = name.lower()
    if key not in plot.vectors:
        raise RawFileError(
            f"vector '{name}' missing from plot '{plot.name}' "
            f"(has {', '.join(plot.vectors)})")
    return plot.vectors[key]


def plot_named(plots, prefix):
    """The one plot whose plotname starts with prefix (case-insensitive)."""
    found = [p for p in plots if p.name.lower().startswith(prefix.lower())]
    if len(found) != 1:
        names = ", ".join(repr(p.name) for p in plots)
        raise RawFileError(
            f"expected one plot named '{prefix}...', found {len(found)} "
            f"among {names}")
    return found[0]


def read_raw(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error}") from error

    plots = []
    position = _skip_blank(data, 0)
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        position = _skip_blank(data, position)
    if not plots:
        raise RawFileError(f"{path}: no plot in file")
    return plots


# ------------------------------------------------------------------
# Header
# ------------------------------------------------------------------

def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in b" \t\r\n":
        position += 1
    return position


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a data section")
    return data[position:end].rstrip(b"\r"), end + 1


def _decode(raw, path):
    try:
        return raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: header is not text") from error


def _count(fields, key, path):
    text = fields.get(key)
    if text is None:
        raise RawFileError(f"{path}: header lacks '{key}'")
    text = text.strip()
    if not text.isdigit():
        raise RawFileError(f"{path}: bad '{key}' value '{text}'")
    value = int(text)
    if value == 0:
        raise RawFileError(f"{path}: '{key}' is zero")
    return value


def _read_plot(data, position, path):
    line, position = _next_line(data, position, path)
    if not line.startswith(b"Title:"):
        raise RawFileError(f"{path}: expected 'Title:', found {line[:40]!r}")
    fields = {"title": _decode(line[6:], path).strip()}

    while True:
        line, position = _next_line(data, position, path)
        match = HEADER_LINE.match(line)
        if not match:
            raise RawFileError(f"{path}: garbled header line {line[:40]!r}")
        key = _decode(match.group(1), path).strip().lower()
        value = _decode(match.group(2), path)
        if key in ("date", "command", "option", "dimensions"):
            continue
        if key in ("plotname", "flags", "no. variables", "no. points"):
            if key in fields:
                raise RawFileError(f"{path}: '{key}' given twice")
            fields[key] = value.strip()
            continue
        if key == "variables":
            first = value.strip()
            break
        raise RawFileError(f"{path}: unexpected header line {line[:40]!r}")

    if "plotname" not in fields or "flags" not in fields:
        raise RawFileError(f"{path}: header lacks 'Plotname' or 'Flags'")
    flags = fields["flags"].lower().split()
    if any(flag not in ("real", "complex", "padded") for flag in flags):
        raise RawFileError(f"{path}: unsupported flags '{fields['flags']}'")
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: flags must be real or complex")
    is_complex = "complex" in flags
    variable_count = _count(fields, "no. variables", path)
    point_count = _count(fields, "no. points", path)

    # variables
    names, types = [], []
    for index in range(variable_count):
        if index == 0 and first:
            text = first
        else:
            raw, position = _next_line(data, position, path)
            text = _decode(raw, path)
        parts = text.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {text!r}")
        name, kind = parts[1].lower(), parts[2].lower()
        if kind not in VECTOR_TYPES:
            raise RawFileError(f"{path}: unknown type '{kind}' of '{name}'")
        if name in names:
            raise RawFileError(f"{path}: vector '{name}' listed twice")
        names.append(name)
        types.append(kind)

    line, position = _next_line(data, position, path)
    marker = line.strip().lower()
    if marker == b"binary:":
        table, position = _binary_values(
            data, position, point_count, variable_count, is_complex, path)
    elif marker == b"values:":
        table, position = _ascii_values(
            data, position, point_count, variable_count, is_complex, path)
    else:
        raise RawFileError(
            f"{path}: expected 'Binary:' or 'Values:', found {line[:40]!r}")

    # ngspice keeps the frequency scale real and writes it into complex
    # binary files with an unset imaginary part, so only its real part is kept
    vectors = {}
    for column, (name, kind) in enumerate(zip(names, types)):
        values = table[:, column].copy()
        if is_complex and kind == "frequency":
            values = values.real.copy()
        vectors[name] = values
    plot = Plot(fields["title"], fields["plotname"], vectors,
                dict(zip(names, types)), names[0])
    return plot, position


# ------------------------------------------------------------------
# Data sections
# ------------------------------------------------------------------

def _binary_values(data, position, points, variables, is_complex, path):
    width = 16 if is_complex else 8
    size = points * variables * width
    block = data[position:position + size]
    if len(block) < size:
        raise RawFileError(
            f"{path}: binary block holds {len(block)} of {size} bytes")
    values = np.frombuffer(block, dtype="<f8")
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables), position + size


def _ascii_values(data, position, points, variables, is_complex, path):
    needed = points * (variables + 1)
    tokens = []
    while len(tokens) < needed:
        if position >= len(data):
            raise RawFileError(
                f"{path}: file ends after {len(tokens)} of {needed} "
                f"ascii values")
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end + 1
        line = data[position:end]
        if HEADER_LINE.match(line.strip()):
            raise RawFileError(
                f"{path}: next plot starts after {len(tokens)} of {needed} "
                f"ascii values")
        tokens.extend(line.split())
        position = end
    if not data[:position].endswith(b"\n"):
        raise RawFileError(f"{path}: file ends inside the last ascii value")
    if len(tokens) != needed:
        raise RawFileError(f"{path}: ascii point holds extra values")

    table = np.array(tokens, dtype=object).reshape(points, variables + 1)
    try:
        index = np.array([int(token) for token in table[:, 0]])
        if is_complex:
            pairs = [token.split(b",") for token in table[:, 1:].ravel()]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError("complex value without one comma")
            values = np.array([complex(float(real), float(imag))
                               for real, imag in pairs])
        else:
            values = np.array([float(token) for token in table[:, 1:].ravel()])
    except ValueError as error:
        raise RawFileError(f"{path}: garbled ascii value ({error})") from error
    if not np.array_equal(index, np.arange(points)):
        raise RawFileError(f"{path}: ascii point numbers out of sequence")
    return values.reshape(points, variables), position
