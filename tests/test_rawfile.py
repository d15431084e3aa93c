# ------------------------------------------------------------------
# test_rawfile.py  Tests of the ngspice raw file reader
# ------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pipadrive.measure import MeasurementError
from pipadrive.rawfile import RawFileError, plot_named, read_raw, vector

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------
# Raw file writer
# ------------------------------------------------------------------

def write_raw(path, plots, binary):
    """Write plots given as (plotname, [(name, type, values)]) like ngspice."""
    out = bytearray()
    for plotname, columns in plots:
        is_complex = any(np.iscomplexobj(values) for _, _, values in columns)
        points = len(columns[0][2])
        out += (f"Title: written by the tests\n"
                f"Date: none\n"
                f"Plotname: {plotname}\n"
                f"Flags: {'complex' if is_complex else 'real'}\n"
                f"No. Variables: {len(columns)}\n"
                f"No. Points: {points}\n"
                f"Variables:\n").encode()
        for index, (name, kind, _) in enumerate(columns):
            out += f"\t{index}\t{name}\t{kind}\n".encode()
        table = np.array([values for _, _, values in columns]).T
        if binary:
            out += b"Binary:\n"
            if is_complex:
                pairs = np.empty(table.shape + (2,))
                pairs[..., 0] = table.real
                pairs[..., 1] = table.imag
                out += pairs.astype("<f8").tobytes()
            else:
                out += table.astype("<f8").tobytes()
        else:
            out += b"Values:\n"
            for point, row in enumerate(table):
                cells = [f"{v.real:.15e},{v.imag:.15e}" if is_complex
                         else f"{v:.15e}" for v in row]
                out += (f" {point}\t" + "\n\t".join(cells) + "\n\n").encode()
    Path(path).write_bytes(bytes(out))


def two_plots():
    time = np.linspace(0.0, 1e-6, 7)
    frequency = np.array([1e6, 1e7, 1e8])
    transient = ("Transient Analysis",
                 [("time", "time", time),
                  ("v(out)", "voltage", np.sin(time * 3e6)),
                  ("i(vdd)", "current", -1e-3 * time / 1e-6)])
    ac = ("AC Analysis",
          [("frequency", "frequency", frequency.astype(complex)),
           ("V(Drain)", "voltage", np.array([1 + 2j, -3 - 0.5j, 0.25j]))])
    return [transient, ac]


@pytest.fixture(params=["binary", "ascii"])
def written(request, tmp_path):
    path = tmp_path / f"written_{request.param}.raw"
    write_raw(path, two_plots(), binary=request.param == "binary")
    return path


# ------------------------------------------------------------------
# Written files
# ------------------------------------------------------------------

def test_written_real_and_complex_plots_read_back_exactly(written):
    transient, ac = read_raw(written)

    assert transient.name == "Transient Analysis"
    assert transient.title == "written by the tests"
    assert transient.scale == "time"
    assert list(transient.vectors) == ["time", "v(out)", "i(vdd)"]
    time = np.linspace(0.0, 1e-6, 7)
    np.testing.assert_allclose(transient.vectors["v(out)"], np.sin(time * 3e6),
                               rtol=1e-14, atol=1e-15)
    assert not np.iscomplexobj(transient.vectors["i(vdd)"])

    assert ac.scale == "frequency"
    drain = vector(ac, "v(drain)")
    assert np.iscomplexobj(drain)
    np.testing.assert_array_equal(drain, [1 + 2j, -3 - 0.5j, 0.25j])
    np.testing.assert_array_equal(ac.vectors["frequency"], [1e6, 1e7, 1e8])


def test_missing_vector_names_itself(written):
    transient = read_raw(written)[0]
    with pytest.raises(RawFileError, match="v\\(gate\\)"):
        vector(transient, "v(gate)")


def test_plot_named_refuses_absent_plot(written):
    with pytest.raises(RawFileError):
        plot_named(read_raw(written), "dc transfer")


def test_raw_file_error_is_a_measurement_error():
    assert issubclass(RawFileError, MeasurementError)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(path)


# ------------------------------------------------------------------
# Damaged files
# ------------------------------------------------------------------

def damage(path, old, new):
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))


def test_truncated_file_raises(written):
    data = written.read_bytes()
    for cut in (len(data) - 9, len(data) // 2, 200):
        written.write_bytes(data[:cut])
        with pytest.raises(RawFileError):
            read_raw(written)


def test_every_truncation_inside_a_plot_raises(written):
    data = written.read_bytes()
    second_plot = data.index(b"Title:", 1)
    for cut in range(len(data)):
        # a cut between plots or in trailing blank lines leaves a whole file
        between = cut <= second_plot and not data[cut:second_plot].strip()
        if between or not data[cut:].strip():
            continue
        written.write_bytes(data[:cut])
        with pytest.raises(RawFileError):
            read_raw(written)


def test_fewer_points_than_header_raises(written):
    damage(written, b"No. Points: 7", b"No. Points: 8")
    with pytest.raises(RawFileError):
        read_raw(written)


def test_more_points_than_header_raises(written):
    damage(written, b"No. Points: 7", b"No. Points: 6")
    with pytest.raises(RawFileError):
        read_raw(written)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 7", b"No. Points: 7x"),
    (b"No. Variables: 3", b"No. Variabels: 3"),
    (b"Flags: real", b"Flags: rael"),
    (b"Plotname: Transient", b"Plotnam Transient"),
    (b"\t1\tv(out)\tvoltage", b"\t1\tv(out)"),
    (b"\t2\ti(vdd)", b"\t3\ti(vdd)"),
    (b"Title: written", b"Titel: written"),
])
def test_garbled_header_raises(written, old, new):
    damage(written, old, new)
    with pytest.raises(RawFileError):
        read_raw(written)


def test_unknown_vector_type_raises(written):
    damage(written, b"v(out)\tvoltage", b"v(out)\tvolts")
    with pytest.raises(RawFileError, match="unknown type 'volts'"):
        read_raw(written)


@pytest.mark.parametrize("binary", [True, False])
def test_zero_points_raises(tmp_path, binary):
    path = tmp_path / "empty_plot.raw"
    write_raw(path, [("Transient Analysis", [("time", "time", np.array([])),
                                             ("v(out)", "voltage", np.array([]))])],
              binary)
    with pytest.raises(RawFileError, match="'no. points' is zero"):
        read_raw(path)


def test_ascii_point_out_of_sequence_raises(tmp_path):
    path = tmp_path / "sequence.raw"
    write_raw(path, two_plots(), binary=False)
    damage(path, b"\n 3\t", b"\n 4\t")
    with pytest.raises(RawFileError, match="sequence"):
        read_raw(path)


def test_ascii_extra_value_in_last_point_raises(tmp_path):
    path = tmp_path / "extra.raw"
    write_raw(path, two_plots()[:1], binary=False)
    path.write_bytes(path.read_bytes().rstrip() + b"\t1.0\n\n")
    with pytest.raises(RawFileError, match="extra"):
        read_raw(path)


def test_garbled_ascii_value_raises(tmp_path):
    path = tmp_path / "garbled.raw"
    write_raw(path, two_plots(), binary=False)
    data = path.read_bytes()
    start = data.index(b"Values:\n") + 40
    path.write_bytes(data[:start] + b"x" + data[start + 1:])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_trailing_bytes_after_binary_block_raise(tmp_path):
    path = tmp_path / "trailing.raw"
    write_raw(path, two_plots(), binary=True)
    path.write_bytes(path.read_bytes() + b"\x01\x02\x03")
    with pytest.raises(RawFileError):
        read_raw(path)


# ------------------------------------------------------------------
# Files from ngspice
# ------------------------------------------------------------------

def run_ngspice(deck, folder, filetype):
    """Run a deck in batch mode and return the raw file it writes."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the raw file test cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set filetype={filetype}\nset num_threads=1\n")
    raw = folder / "out.raw"
    result = subprocess.run([ngspice, "-b", "-r", str(raw), str(deck)],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    marker = b"Binary:" if filetype == "binary" else b"Values:"
    assert marker in raw.read_bytes()
    return raw


def test_missing_ngspice_fails_rather_than_skips(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        run_ngspice(CASES / "rc_step.cir", tmp_path, "binary")


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_ngspice_rc_step_is_63_percent_at_one_time_constant(tmp_path, filetype):
    raw = run_ngspice(CASES / "rc_step.cir", tmp_path, filetype)
    plots = read_raw(raw)
    assert len(plots) == 2

    transient = plot_named(plots, "transient")
    time = vector(transient, "time")
    out = vector(transient, "v(out)")
    step_mid = 10.5e-9
    assert np.interp(step_mid + 1e-6, time, out) == pytest.approx(
        1.0 - np.exp(-1.0), rel=0.01)
    assert np.interp(step_mid + 2e-6, time, out) == pytest.approx(
        1.0 - np.exp(-2.0), rel=0.01)

    # one pole at 159.155 kHz
    ac = plot_named(plots, "ac")
    frequency = vector(ac, "frequency")
    response = vector(ac, "v(out)")
    np.testing.assert_allclose(frequency[1], 1.0 / (2e-6 * np.pi), rtol=1e-6)
    assert abs(response[1]) == pytest.approx(2 ** -0.5, rel=1e-4)
    assert np.degrees(np.angle(response[1])) == pytest.approx(-45.0, abs=0.01)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_truncated_ngspice_file_raises(tmp_path, filetype):
    raw = run_ngspice(CASES / "rc_step.cir", tmp_path, filetype)
    data = raw.read_bytes()
    raw.write_bytes(data[:-50])
    with pytest.raises(RawFileError):
        read_raw(raw)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_garbled_ngspice_header_raises(tmp_path, filetype):
    raw = run_ngspice(CASES / "rc_step.cir", tmp_path, filetype)
    damage(raw, b"Flags: real", b"Flags: real unpadded")
    with pytest.raises(RawFileError):
        read_raw(raw)
