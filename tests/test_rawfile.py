import numpy as np
import pytest

from sram10t.rawfile import RawFileError, read, read_plot

from conftest import HERE

CASES = HERE / "cases"
FILES = ["rc_plots.bin", "rc_plots.ascii"]


def divider(frequency):
    """v(out) of rc_plots.sp for 1 V at in: 3k of 4k, with 1 nF against 750 ohm."""
    return 0.75 / (1 + 2j * np.pi * frequency * 750 * 1e-9)


@pytest.mark.parametrize("name", FILES)
def test_three_plots(name):
    dc, ac, op = read(CASES / name)
    assert [dc.name, ac.name, op.name] == ["DC transfer characteristic", "AC Analysis", "Operating Point"]
    assert (dc.complex, ac.complex, op.complex) == (False, True, False)
    np.testing.assert_allclose(dc.scale, [0, 0.25, 0.5, 0.75, 1.0])
    np.testing.assert_allclose(dc["V(OUT)"], 0.75 * dc["v(in)"], rtol=1e-12)
    assert len(ac.scale) == 7
    np.testing.assert_allclose(ac["v(out)"], divider(ac.scale.real), rtol=1e-9)
    assert op["v(out)"].tolist() == pytest.approx([0.75])


def test_binary_and_ascii_agree():
    for binary, text in zip(*(read(CASES / name) for name in FILES)):
        assert binary.variables == text.variables
        for variable in binary.variables:
            np.testing.assert_allclose(binary[variable], text[variable], rtol=1e-14)


def test_plot_by_name():
    assert read_plot(CASES / FILES[0], "ac").complex
    with pytest.raises(RawFileError):
        read_plot(CASES / FILES[0], "Transient")


def test_unknown_vector():
    with pytest.raises(KeyError, match="v\\(out\\)"):
        read(CASES / FILES[0])[2]["v(nowhere)"]


def test_missing(tmp_path):
    with pytest.raises(RawFileError, match="can't read"):
        read(tmp_path / "absent.raw")


def test_empty(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"\n")
    with pytest.raises(RawFileError, match="no plot"):
        read(tmp_path / "empty.raw")


# A cut anywhere in a data section, the last plot's too, must fail rather than give fewer points.
# The ASCII file ends in a blank line, so a cut of one byte there loses no data.
@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("cut", [2, 7, 8, 9, 40, 200])
def test_truncated(tmp_path, name, cut):
    data = (CASES / name).read_bytes()
    (tmp_path / name).write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match="truncated|words|ends"):
        read(tmp_path / name)


@pytest.mark.parametrize("name", FILES)
def test_truncated_first_plot(tmp_path, name):
    data = (CASES / name).read_bytes()
    end = data.index(b"Title:", 10)
    (tmp_path / name).write_bytes(data[:end - 12] + data[end:])
    with pytest.raises(RawFileError):
        read(tmp_path / name)


@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("old, new", [
    (b"No. Points: 5", b"No. Points: five"),
    (b"No. Points: 5", b"No. Points: 6"),
    (b"Flags: real", b"Flags: unreal"),
    (b"No. Variables: 3", b"No. Variables: 4"),
    (b"Variables:\n\t0", b"Variables:\n\t1"),
    (b"Plotname: AC", b"Plot name: AC"),
    (b"Title:", b"Tilte:"),
])
def test_garbled(tmp_path, name, old, new):
    data = (CASES / name).read_bytes()
    assert old in data
    (tmp_path / name).write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read(tmp_path / name)


def test_not_a_raw_file(tmp_path):
    (tmp_path / "noise.raw").write_bytes(bytes(range(256)) * 4)
    with pytest.raises(RawFileError):
        read(tmp_path / "noise.raw")
