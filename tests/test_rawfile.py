# ----------------------------------------------------------------------------
# test_rawfile.py: tests of the ngspice raw-file reader
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from llapso.measure import frequency, swing
from llapso.rawfile import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"


# ============================================================================
# Writer
# ============================================================================

def raw_text(plots, binary=True) -> bytes:
    blob = b""
    for plot in plots:
        table = np.asarray(plot["table"])
        is_complex = np.iscomplexobj(table)
        points, count = table.shape
        header = [
            f"Title: {plot.get('title', 'synthetic record')}",
            "Date: synthetic",
            f"Plotname: {plot.get('plotname', 'Transient Analysis')}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {count}",
            f"No. Points: {plot.get('points', points)}",
            "Variables:",
        ]
        for index, (name, kind) in enumerate(plot["variables"]):
            header.append(f"\t{index}\t{name}\t{kind}")
        header.append("Binary:" if binary else "Values:")
        blob += ("\n".join(header) + "\n").encode("ascii")

        if binary:
            if is_complex:
                pairs = np.stack([table.real, table.imag], axis=-1)
                blob += pairs.astype("<f8").tobytes()
            else:
                blob += table.astype("<f8").tobytes()
        else:
            lines = []
            for point, row in enumerate(table):
                cells = [f"{x.real:.15e},{x.imag:.15e}" if is_complex else f"{x:.15e}"
                         for x in row]
                lines.append(f" {point}\t" + "\n\t".join(cells) + "\n")
            blob += "\n".join(lines).encode("ascii") + b"\n"
    return blob


def write_raw(path, plots, binary=True) -> Path:
    path = Path(path)
    path.write_bytes(raw_text(plots, binary))
    return path


def transient(points=50, names=("v(lo_p)", "v(lo_n)", "i(vsup)")):
    t = np.linspace(0.0, 10e-9, points)
    columns = [t] + [np.sin(2e9 * t + k) for k in range(len(names))]
    variables = [("time", "time")] + [
        (name, "current" if name.startswith("i(") else "voltage") for name in names]
    return {"variables": variables, "table": np.column_stack(columns)}


# ============================================================================
# Reading
# ============================================================================

@pytest.mark.parametrize("binary", [True, False])
def test_real_round_trip(tmp_path, binary):
    plot = transient()
    path = write_raw(tmp_path / "a.raw", [plot], binary)
    (read,) = read_raw(path)

    assert read.plotname == "Transient Analysis"
    assert read.names == ("time", "v(lo_p)", "v(lo_n)", "i(vsup)")
    assert read.points == 50
    np.testing.assert_allclose(read["v(lo_n)"], plot["table"][:, 2], rtol=1e-14)
    np.testing.assert_allclose(read["time"], plot["table"][:, 0], rtol=1e-14)


@pytest.mark.parametrize("binary", [True, False])
def test_complex_round_trip(tmp_path, binary):
    f = np.logspace(6, 9, 7)
    out = 1.0 / (1.0 + 1j * f / 1e8)
    plot = {"plotname": "AC Analysis",
            "variables": [("frequency", "frequency"), ("v(out)", "voltage")],
            "table": np.column_stack([f + 0j, out])}
    (read,) = read_raw(write_raw(tmp_path / "ac.raw", [plot], binary))

    assert read.is_complex
    np.testing.assert_allclose(read["v(out)"], out, rtol=1e-14)
    np.testing.assert_allclose(read["frequency"].real, f, rtol=1e-14)


@pytest.mark.parametrize("binary", [True, False])
def test_two_plots(tmp_path, binary):
    first, second = transient(30), transient(40)
    second["table"][:, 1] += 1.0
    plots = read_raw(write_raw(tmp_path / "two.raw", [first, second], binary))

    assert [plot.points for plot in plots] == [30, 40]
    np.testing.assert_allclose(plots[1]["v(lo_p)"], second["table"][:, 1], rtol=1e-14)


def test_names_are_normalised(tmp_path):
    plot = transient(names=("V(LO_P)", "lo_n", "Vsup#branch"))
    (read,) = read_raw(write_raw(tmp_path / "n.raw", [plot]))

    assert read.names == ("time", "v(lo_p)", "v(lo_n)", "i(vsup)")
    assert "V(Lo_P)" in read
    np.testing.assert_array_equal(read["I(VSUP)"], plot["table"][:, 3])


# ============================================================================
# Broken files
# ============================================================================

def _check_fails(path, *words):
    with pytest.raises(RawFileError) as caught:
        read_raw(path)
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message
    return message


def test_header_cut(tmp_path):
    blob = raw_text([transient()])
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[:blob.index(b"v(lo_n)")])
    _check_fails(path, "cut short")


@pytest.mark.parametrize("binary", [True, False])
def test_data_cut_mid_point(tmp_path, binary):
    blob = raw_text([transient()], binary)
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[:-20])
    _check_fails(path, "cut short")


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("declared", [49, 51])
def test_wrong_point_count(tmp_path, binary, declared):
    plot = transient()
    plot["points"] = declared
    _check_fails(write_raw(tmp_path / "count.raw", [plot], binary))


def test_short_point_count_before_second_plot(tmp_path):
    first = transient()
    first["points"] = 45
    path = write_raw(tmp_path / "count.raw", [first, transient()])
    _check_fails(path, "point count")


def test_text_in_binary_block(tmp_path):
    text = raw_text([transient()], binary=False)
    path = tmp_path / "text.raw"
    path.write_bytes(text.replace(b"Values:", b"Binary:"))
    _check_fails(path)


def test_garbled_value(tmp_path):
    text = raw_text([transient()], binary=False)
    position = text.index(b"\n 7\t") + 4
    path = tmp_path / "garbled.raw"
    path.write_bytes(text[:position] + b"x" + text[position + 1:])
    _check_fails(path, "cannot parse value")


def test_unparsable_header_line(tmp_path):
    text = raw_text([transient()]).replace(b"No. Points: 50", b"No. Points: fifty")
    path = tmp_path / "header.raw"
    path.write_bytes(text)
    _check_fails(path, "No. Points")


def test_unknown_header_line(tmp_path):
    text = raw_text([transient()]).replace(b"Flags: real\n", b"Flags: real\nGarbage line\n")
    path = tmp_path / "header.raw"
    path.write_bytes(text)
    _check_fails(path, "Garbage line")


def test_nan_in_data(tmp_path):
    plot = transient()
    plot["table"][17, 2] = np.nan
    _check_fails(write_raw(tmp_path / "nan.raw", [plot]), "v(lo_n)", "point 17")


def test_time_backwards(tmp_path):
    plot = transient()
    plot["table"][20, 0] = 0.0
    _check_fails(write_raw(tmp_path / "time.raw", [plot]), "backwards")


def test_missing_variable(tmp_path):
    path = write_raw(tmp_path / "a.raw", [transient()])
    (plot,) = read_raw(path)
    with pytest.raises(RawFileError) as caught:
        plot["v(en)"]
    assert str(path) in str(caught.value) and "v(en)" in str(caught.value)


def test_empty_and_absent_files(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    _check_fails(empty, "empty")
    _check_fails(tmp_path / "absent.raw", "cannot be read")


# ============================================================================
# ngspice
# ============================================================================

def test_ngspice_rc_sine(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the raw files of a real run cannot be read")

    run = subprocess.run([ngspice, "-b", str(CASES / "rc_sine.spice")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    (binary,) = read_raw(tmp_path / "rc_sine.raw")
    (ascii_plot,) = read_raw(tmp_path / "rc_sine_ascii.raw")
    assert binary.names == ("time", "v(in)", "v(out)", "i(vin)")
    for name in binary.names:
        np.testing.assert_allclose(ascii_plot[name], binary[name], rtol=1e-12, atol=1e-30)

    # 100 MHz into a 1 kOhm, 1.5915 pF low-pass, so |H| = 1/sqrt(2)
    t, v_in, v_out = binary["time"], binary["v(in)"], binary["v(out)"]
    assert frequency(t, v_in, 0.0, 25e-9, 100e-9, min_swing=1.0) == pytest.approx(100e6, rel=1e-4)
    gain = swing(t, v_out, 60e-9, 100e-9) / swing(t, v_in, 60e-9, 100e-9)
    assert gain == pytest.approx(2 ** -0.5, rel=5e-3)


# ============================================================================
# Noise plots
# ============================================================================

def noise_plot(names):
    return {"plotname": "Noise Spectral Density Curves",
            "variables": [("frequency", "frequency")] + [(name, "voltage-density") for name in names],
            "table": np.column_stack([np.linspace(1e6, 2e6, 5)] + [np.full(5, k + 1.0) for k in range(len(names))])}


def test_repeated_name_fails_unless_dropped(tmp_path):
    names = ["onoise_m1", "onoise_m1_flicker", "onoise_m1_flicker", "onoise_m2"]
    path = write_raw(tmp_path / "noise.raw", [noise_plot(names)])
    _check_fails(path, "variable onoise_m1_flicker is listed twice")
    plot = read_raw(path, drop_repeated=True)[0]
    assert plot.names == ("frequency", "onoise_m1", "onoise_m2")
    assert plot["onoise_m2"] == pytest.approx(np.full(5, 4.0))


def test_repeated_scale_fails_even_when_dropped(tmp_path):
    plot = noise_plot(["onoise_m1"])
    plot["variables"][1] = ("frequency", "frequency")
    path = write_raw(tmp_path / "noise.raw", [plot])
    _check_fails(path, "variable frequency is listed twice")
    with pytest.raises(RawFileError, match="the scale frequency is listed twice"):
        read_raw(path, drop_repeated=True)


def test_noise_part_with_spaces_in_its_name(tmp_path):
    path = write_raw(tmp_path / "noise.raw", [noise_plot(["onoise_r1", "onoise_r1_body 1/f noise"])])
    plot = read_raw(path)[0]
    assert plot.names == ("frequency", "onoise_r1", "onoise_r1_body 1/f noise")
    assert plot["onoise_r1_body 1/f noise"] == pytest.approx(np.full(5, 2.0))
