import re

import numpy as np
import pytest

from measure import RawFileError, find_plot, read_raw


@pytest.fixture
def step_files(ngspice, cases):
    folder = ngspice(cases / "rc_step.spice")
    return folder / "rc_step_ascii.raw", folder / "rc_step_binary.raw"


@pytest.fixture(params=["binary", "ascii"])
def rc_file(request, ngspice, cases):
    folder = ngspice(cases / "rc_lowpass.spice", rawfile="rc.raw", ascii=request.param == "ascii")
    return folder / "rc.raw"


def data_start(content):
    for marker in (b"Binary:\n", b"Values:\n"):
        if marker in content:
            return content.index(marker) + len(marker)
    raise AssertionError("no data section")


# well-formed files

def test_plots_in_file_order(step_files):
    for path in step_files:
        plots = read_raw(path)
        assert [plot.name for plot in plots] == [
            "Operating Point", "AC Analysis", "Transient Analysis"]
        assert [plot.is_complex for plot in plots] == [False, True, False]


def test_ascii_and_binary_agree(step_files):
    ascii_plots, binary_plots = (read_raw(path) for path in step_files)
    for ascii_plot, binary_plot in zip(ascii_plots, binary_plots):
        assert ascii_plot.variables == binary_plot.variables
        for name in ascii_plot.variables:
            assert np.allclose(ascii_plot[name], binary_plot[name], rtol=1e-13, atol=0)


def test_values_of_operating_point_and_ac(step_files):
    plots = read_raw(step_files[1])
    assert find_plot(plots, "Operating")["v(out)"] == pytest.approx([0.5])

    ac = find_plot(plots, "AC")
    assert ac["out"].dtype == complex
    assert ac.scale.dtype == float
    response = 1 / (1 + 2j * np.pi * ac.scale * 1e-6)
    assert np.allclose(ac["out"], response, rtol=1e-9)


def test_transient_scale_is_time(step_files):
    transient = find_plot(read_raw(step_files[0]), "Transient Analysis")
    assert transient.variables[0] == "time"
    assert transient.scale[0] == 0
    assert transient.scale[-1] == pytest.approx(30e-6)
    assert np.all(np.diff(transient.scale) > 0)


def test_noise_run_writes_two_plots(ngspice, cases):
    folder = ngspice(cases / "attenuator.spice", rawfile="noise.raw")
    plots = read_raw(folder / "noise.raw")
    spectrum = find_plot(plots, "Noise Spectral Density")
    total = find_plot(plots, "Integrated Noise")
    assert spectrum.points == 16
    assert total.points == 1
    assert "onoise_spectrum" in spectrum


def test_lookup_ignores_case(rc_file):
    plot = read_raw(rc_file)[0]
    assert plot["V(OUT)"] is plot["v(out)"]
    assert plot["Out"] is plot["v(out)"]
    assert plot["I(VS)"].shape == plot.scale.shape


def test_unknown_vector_names_the_ones_there(rc_file):
    plot = read_raw(rc_file)[0]
    with pytest.raises(KeyError, match=r"v\(nowhere\).*frequency, v\(src\)"):
        plot["v(nowhere)"]


def test_find_plot_errors(step_files):
    plots = read_raw(step_files[0])
    with pytest.raises(KeyError, match="Noise.*Operating Point"):
        find_plot(plots, "Noise")
    with pytest.raises(KeyError, match="2 plots"):
        find_plot(plots, "Analysis")
    assert find_plot(plots, "Analysis", index=1).name == "Transient Analysis"


# damaged files

def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawFileError, match="absent.raw.*cannot read"):
        read_raw(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty.raw.*empty"):
        read_raw(path)


def test_cut_in_the_data(rc_file, tmp_path):
    content = rc_file.read_bytes()
    start = data_start(content)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[:start + (len(content) - start) // 2 + 5])
    with pytest.raises(RawFileError, match="cut.raw.*truncated.*2000"):
        read_raw(cut)


def test_cut_at_a_point_boundary(tmp_path, step_files):
    content = step_files[1].read_bytes()
    last = content.rindex(b"Binary:\n") + len(b"Binary:\n")
    cut = tmp_path / "short.raw"
    cut.write_bytes(content[:last + 100 * 4 * 8])
    with pytest.raises(RawFileError, match=r"Transient Analysis\).*truncated.*holds 100 whole"):
        read_raw(cut)


def test_cut_inside_an_ascii_point(tmp_path, step_files):
    content = step_files[0].read_bytes()
    marker = content.index(b"\n 7\t", content.rindex(b"Values:"))
    cut = tmp_path / "partial.raw"
    cut.write_bytes(content[:marker + content[marker + 1:].index(b"\n") + 40])
    with pytest.raises(RawFileError, match=r"truncated inside point 7"):
        read_raw(cut)


def test_second_plot_lost(tmp_path, step_files):
    content = step_files[1].read_bytes()
    second = content.index(b"Title:", 10)
    cut = tmp_path / "lost.raw"
    cut.write_bytes(content[:second + 60])
    with pytest.raises(RawFileError, match="plot 2.*Variables"):
        read_raw(cut)


def test_more_points_promised_than_written(tmp_path, rc_file):
    content = rc_file.read_bytes()
    grown = tmp_path / "grown.raw"
    grown.write_bytes(content.replace(b"No. Points: 2000", b"No. Points: 2001", 1))
    with pytest.raises(RawFileError, match="truncated.*2001"):
        read_raw(grown)


def test_fewer_points_promised_than_written(tmp_path, rc_file):
    content = rc_file.read_bytes()
    shrunk = tmp_path / "shrunk.raw"
    shrunk.write_bytes(content.replace(b"No. Points: 2000", b"No. Points: 1999", 1))
    with pytest.raises(RawFileError, match="shrunk.raw, plot 2"):
        read_raw(shrunk)


HEADER = (
    "Title: hand-made\n"
    "Date: today\n"
    "Plotname: Transient Analysis\n"
    "Flags: real\n"
    "No. Variables: 2\n"
    "No. Points: 2\n"
    "Variables:\n"
    "\t0\ttime\ttime\n"
    "\t1\tv(out)\tvoltage\n"
    "Values:\n"
    " 0\t0.0\n\t1.0\n\n"
    " 1\t1e-9\n\t2.0\n\n"
)


def test_hand_made_ascii_file(tmp_path):
    path = tmp_path / "hand.raw"
    path.write_text(HEADER)
    plot = read_raw(path)[0]
    assert plot.title == "hand-made"
    assert plot.flags == ["real"]
    assert list(plot.scale) == [0.0, 1e-9]
    assert list(plot["v(out)"]) == [1.0, 2.0]


@pytest.mark.parametrize("original, garbled, fault", [
    ("Variables:\n", "Vars:\n", "unknown header line 'Vars:'"),
    ("No. Points: 2\n", "No. Points: two\n", "No. Points is 'two', not a whole number"),
    ("No. Variables: 2\n", "No. Variables: 2.5\n", "No. Variables is '2.5'"),
    ("Flags: real\n", "Flags: real stepped\n", "unknown flags stepped"),
    ("Flags: real\n", "Flags: \n", "exactly one of real or complex"),
    ("Plotname: Transient Analysis\n", "", "no 'plotname' line"),
    ("Values:\n", "Data:\n", "expected Binary: or Values:"),
    ("\t1\tv(out)\tvoltage\n", "\t3\tv(out)\tvoltage\n", "bad variable line"),
    ("\t1.0\n", "\t1.0x\n", "point 0 holds '1.0x', not a number"),
    (" 1\t1e-9\n", " 4\t1e-9\n", "expected point 1 to start"),
])
def test_garbled_header_or_data(tmp_path, original, garbled, fault):
    assert original in HEADER
    path = tmp_path / "garbled.raw"
    path.write_text(HEADER.replace(original, garbled, 1))
    with pytest.raises(RawFileError, match=f"garbled.raw.*{re.escape(fault)}"):
        read_raw(path)


def test_header_without_data_section(tmp_path):
    path = tmp_path / "headless.raw"
    path.write_text(HEADER[:HEADER.index("Values:")])
    with pytest.raises(RawFileError, match="headless.raw.*no Binary: or Values: section"):
        read_raw(path)


EMPTY_ASCII = HEADER[:HEADER.index("Values:")].replace("No. Points: 2\n", "No. Points: 0\n") \
    + "Values:\n"
EMPTY_BINARY = EMPTY_ASCII.replace("Values:\n", "Binary:\n")


@pytest.mark.parametrize("empty", [EMPTY_ASCII, EMPTY_BINARY])
@pytest.mark.parametrize("place", ["alone", "first", "last"])
def test_plot_without_points_is_refused(tmp_path, empty, place):
    # A run that stopped before its first point still writes the header.
    content = {"alone": empty, "first": empty + HEADER, "last": HEADER + empty}[place]
    path = tmp_path / "pointless.raw"
    path.write_text(content)
    with pytest.raises(RawFileError, match="pointless.raw.*No. Points is 0"):
        read_raw(path)


def test_raw_file_error_is_value_error():
    assert issubclass(RawFileError, ValueError)

