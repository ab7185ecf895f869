import math
import re

import numpy as np
import pytest

from measure import (LoopEditError, RawFileError, break_gates, dc_loop_gain_db, device_count,
                     find_plot, insert_probe, phase_margin, positional, probe_lines, read_raw,
                     read_tian_runs, statements, tian_control, tian_loop_gain, unity_crossings)

DC_GAIN = 1000.0
FIRST_POLE = 1 / (2 * math.pi * 10e3 * 15.9155e-9)
SECOND_POLE = 1 / (2 * math.pi * 10e3 * 15.9155e-12)
SWEEP = "dec 50 1 1e9"
VECTORS = ("v(drive)", "v(gate)", "i(vloop)")


def two_pole_gain(frequency, dc_gain):
    s = 1j * np.asarray(frequency)
    return dc_gain / ((1 + s / FIRST_POLE) * (1 + s / SECOND_POLE))


def two_pole_margin(dc_gain):
    # |T| = 1 is a quadratic in f^2
    a, b = FIRST_POLE ** 2, SECOND_POLE ** 2
    u = (-(1 / a + 1 / b) + math.sqrt((1 / a + 1 / b) ** 2 - 4 * (1 - dc_gain ** 2) / (a * b))) * a * b / 2
    unity = math.sqrt(u)
    margin = 180 - math.degrees(math.atan(unity / FIRST_POLE) + math.atan(unity / SECOND_POLE))
    return margin, unity


@pytest.fixture
def loop_run(ngspice, cases, tmp_path):
    """Simulate the two-pole loop behind a probe, and return the raw files of its two runs."""
    def run(probe, loaded=False, name="loop", sweep=SWEEP):
        voltage_raw, current_raw = f"{name}_voltage.raw", f"{name}_current.raw"
        lines = ["two-pole loop behind Tian's probe",
                 f".include {cases / 'two_pole_loop.spice'}",
                 "xloop drive gate two_pole_loop",
                 *(["xload gate gate_load"] if loaded else []),
                 *probe,
                 ".control",
                 "set num_threads=1",
                 *tian_control("vloop", "iloop", VECTORS, sweep, voltage_raw, current_raw),
                 ".endc",
                 ".end"]
        deck = tmp_path / f"{name}.spice"
        deck.write_text("\n".join(lines) + "\n")
        folder = ngspice(deck)
        for raw in (voltage_raw, current_raw):
            if not (folder / raw).is_file():
                pytest.fail(f"ngspice wrote no {raw}")
        return folder / voltage_raw, folder / current_raw

    return run


def loop_gain(files, driver="v(drive)", load="v(gate)"):
    return read_tian_runs(*files, driver, load, "i(vloop)")


def reads_margin(frequency, gain, expected):
    try:
        margin, _ = phase_margin(frequency, gain)
    except ValueError:
        return False
    return abs(margin - expected) < 1


# the reference loop

def test_analytic_margin_of_the_reference():
    margin, unity = two_pole_margin(DC_GAIN)
    assert margin == pytest.approx(51.9, abs=0.05)
    assert abs(two_pole_gain(unity, DC_GAIN)) == pytest.approx(1, rel=1e-12)


def test_phase_margin_of_two_pole_loop(loop_run):
    frequency, gain = loop_gain(loop_run(probe_lines("drive", "gate")))
    margin, unity = phase_margin(frequency, gain)
    expected_margin, expected_unity = two_pole_margin(DC_GAIN)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert dc_loop_gain_db(frequency, gain) == pytest.approx(60, abs=0.01)


def test_loop_gain_is_exact(loop_run):
    frequency, gain = loop_gain(loop_run(probe_lines("drive", "gate")))
    assert np.allclose(gain, two_pole_gain(frequency, DC_GAIN), rtol=1e-6, atol=0)


def test_loaded_break_is_exact(loop_run):
    # the gate load halves the impedance at drive, so the loop has half the gain
    files = loop_run(probe_lines("drive", "gate"), loaded=True)
    frequency, gain = loop_gain(files)
    assert np.allclose(gain, two_pole_gain(frequency, DC_GAIN / 2), rtol=1e-6, atol=0)
    margin, _ = phase_margin(frequency, gain)
    assert margin == pytest.approx(two_pole_margin(DC_GAIN / 2)[0], abs=0.05)


def test_voltage_injection_alone_misreads_the_loaded_break(loop_run):
    # The loaded case proves something only if a simpler probe gets it wrong. Voltage
    # injection alone drives the gate load from the probe, misses its load on drive,
    # and so reads twice the gain.
    voltage_raw, _ = loop_run(probe_lines("drive", "gate"), loaded=True)
    run = find_plot(read_raw(voltage_raw), "AC Analysis")
    voltage_ratio = -run["v(drive)"] / run["v(gate)"]
    assert abs(voltage_ratio[0]) == pytest.approx(DC_GAIN, rel=1e-3)


def test_probe_turned_round_reads_the_same_loop(loop_run):
    files = loop_run(probe_lines("gate", "drive"), loaded=True)
    frequency, gain = loop_gain(files, driver="v(gate)", load="v(drive)")
    assert np.allclose(gain, two_pole_gain(frequency, DC_GAIN / 2), rtol=1e-6, atol=0)


# errors the bench must not pass

def test_reversed_voltage_source_is_not_the_margin(loop_run):
    probe = ["vloop gate drive dc 0 ac 1", "iloop 0 drive dc 0 ac 0"]
    files = loop_run(probe)
    runs = [find_plot(read_raw(path), "AC Analysis") for path in files]
    gain = tian_loop_gain(runs[0]["v(drive)"], runs[0]["i(vloop)"],
                          runs[1]["v(drive)"], runs[1]["i(vloop)"])
    assert not reads_margin(runs[0].scale, gain, two_pole_margin(DC_GAIN)[0])


def test_reversed_voltage_source_fails_the_excitation_check(loop_run):
    files = loop_run(["vloop gate drive dc 0 ac 1", "iloop 0 drive dc 0 ac 0"])
    with pytest.raises(ValueError, match="1 V across the probe"):
        loop_gain(files)


def test_reversed_current_source_is_not_the_loaded_margin(loop_run):
    # Unloaded, the current run carries no probe current, so only the loaded break shows it.
    files = loop_run(["vloop drive gate dc 0 ac 1", "iloop drive 0 dc 0 ac 0"], loaded=True)
    with np.errstate(divide="ignore", invalid="ignore"):
        frequency, gain = loop_gain(files)
    assert not reads_margin(frequency, gain, two_pole_margin(DC_GAIN / 2)[0])


def test_margin_sees_a_factor_of_two(loop_run):
    frequency, gain = loop_gain(loop_run(probe_lines("drive", "gate")))
    expected = two_pole_margin(DC_GAIN)[0]
    assert not reads_margin(frequency, 2 * gain, expected)
    assert not reads_margin(frequency, gain / 2, expected)


def test_positive_feedback_is_refused(loop_run):
    frequency, gain = loop_gain(loop_run(probe_lines("drive", "gate")))
    with pytest.raises(ValueError, match="does not regulate"):
        phase_margin(frequency, -gain)


def test_loop_below_unity_is_refused():
    frequency = np.logspace(0, 9, 451)
    with pytest.raises(ValueError, match="does not regulate"):
        phase_margin(frequency, two_pole_gain(frequency, 0.8))


def test_loop_that_never_reaches_unity_is_refused():
    frequency = np.logspace(0, 4, 201)
    with pytest.raises(ValueError, match="never falls to unity"):
        phase_margin(frequency, two_pole_gain(frequency, DC_GAIN))


def test_worst_of_several_crossings():
    # a resonance of Q 50 at 100 MHz lifts |T| above unity again after the first crossing
    frequency = np.logspace(3, 9, 1201)
    peak = 1 / (1 - (frequency / 1e8) ** 2 + 0.02j * frequency / 1e8)
    gain = 1e3 / (1 + 1j * frequency / 1e4) * peak
    assert len(unity_crossings(frequency, gain)) == 3
    margin, at = phase_margin(frequency, gain)
    assert 5e7 < at < 2e8
    assert margin < 45



def test_crossing_between_widely_spaced_points_is_read_in_log_frequency():
    # A decade between points: |T| falls from +20 to -20 dB between 100 kHz and
    # 1 MHz, so it crosses unity at 10^5.5 Hz, where the phase, linear in log f,
    # is -130 degrees. In linear frequency the crossing would read 550 kHz.
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    level_db = np.array([60.0, 40.0, 20.0, -20.0, -40.0])
    phase_deg = np.array([-10.0, -45.0, -90.0, -170.0, -175.0])
    gain = 10 ** (level_db / 20) * np.exp(1j * np.radians(phase_deg))
    margin, at = phase_margin(frequency, gain)
    assert at == pytest.approx(10 ** 5.5, rel=1e-3)
    assert margin == pytest.approx(50.0, abs=0.01)

# |T| falls through unity at 10^5.4 Hz, rises through it at 10^6.5 Hz and falls
# again at 10^7.33 Hz. The phase is held at -160 deg around one crossing and
# at -90 deg around the others, so one crossing has 20 deg of margin and the
# rest 90 deg.
SHAPED_LEVEL_DB = [(3, 40), (6, -10), (7, 10), (8, -20), (9, -40)]
SHAPED_CROSSINGS = [10 ** 5.4, 10 ** 6.5, 10 ** (7 + 1 / 3)]
SHAPED_PHASE_DEG = {
    0: [(3, -10), (5, -160), (5.8, -160), (6.2, -90), (9, -90)],
    1: [(3, -10), (5, -90), (6.2, -90), (6.4, -160), (6.6, -160), (6.8, -90), (9, -90)],
    2: [(3, -10), (5, -90), (7.1, -90), (7.2, -160), (9, -160)],
}


def shaped_loop(phase_deg):
    frequency = np.logspace(3, 9, 1201)
    decade = np.log10(frequency)
    level = np.interp(decade, *zip(*SHAPED_LEVEL_DB))
    phase = np.interp(decade, *zip(*phase_deg))
    return frequency, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("worst", SHAPED_PHASE_DEG)
def test_margin_is_the_least_of_every_crossing(worst):
    frequency, gain = shaped_loop(SHAPED_PHASE_DEG[worst])
    crossings = unity_crossings(frequency, gain)
    assert [at for at, _ in crossings] == pytest.approx(SHAPED_CROSSINGS, rel=1e-3)
    margin, at = phase_margin(frequency, gain)
    assert margin == pytest.approx(20.0, abs=0.01)
    assert at == pytest.approx(SHAPED_CROSSINGS[worst], rel=1e-3)


# raw files of a failed or garbled run

def test_truncated_run_fails(loop_run):
    voltage_raw, current_raw = loop_run(probe_lines("drive", "gate"))
    content = current_raw.read_bytes()
    current_raw.write_bytes(content[: len(content) - 1000])
    with pytest.raises(RawFileError, match="truncated"):
        loop_gain((voltage_raw, current_raw))


def test_garbled_header_fails(loop_run):
    voltage_raw, current_raw = loop_run(probe_lines("drive", "gate"))
    content = voltage_raw.read_bytes()
    voltage_raw.write_bytes(content.replace(b"Variables:", b"Varia#les:", 1))
    with pytest.raises(RawFileError):
        loop_gain((voltage_raw, current_raw))


def test_empty_run_fails(loop_run):
    voltage_raw, current_raw = loop_run(probe_lines("drive", "gate"))
    current_raw.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        loop_gain((voltage_raw, current_raw))


def test_run_without_the_alter_fails(loop_run):
    voltage_raw, current_raw = loop_run(probe_lines("drive", "gate"))
    current_raw.write_bytes(voltage_raw.read_bytes())
    with pytest.raises(ValueError, match="voltage across the probe"):
        loop_gain((voltage_raw, current_raw))


def test_runs_of_different_sweeps_fail(loop_run):
    voltage_raw, _ = loop_run(probe_lines("drive", "gate"))
    _, coarse_current = loop_run(probe_lines("drive", "gate"), name="coarse", sweep="dec 20 1 1e9")
    with pytest.raises(ValueError, match="same frequencies"):
        loop_gain((voltage_raw, coarse_current))


def test_missing_vector_fails(loop_run):
    files = loop_run(probe_lines("drive", "gate"))
    with pytest.raises(KeyError):
        read_tian_runs(*files, "v(drive)", "v(gate)", "i(vother)")


def test_ngspice_error_with_exit_zero_fails(tmp_path):
    from benches.post import run_deck
    text = ("write with nothing to write\nr1 a 0 1k\ni1 0 a dc 1m\n"
            ".control\nset num_threads=1\nop\nwrite out.raw v(nowhere)\n.endc\n.end\n")
    assert "ngspice failed" in run_deck(tmp_path, "broken", text)


# the netlist edit

EXTRACTED = """\
* NGSPICE file created from lna_bias.ext - technology: sky130A

.subckt lna_core vg vss
X0 p1 ng vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
.ends

.subckt lna_bias en vg vcas fc vdd vss
X0 p1 ng vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 src4 ng p4 src4 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.01 ps=6.51 w=4 l=0.15
X2 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X3 SRC4 NG P4 SRC4 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29
+ as=0.58 ps=4.29 w=4 l=0.15
X4 p4 ng src4 src4 sky130_fd_pr__nfet_01v8 ad=1.01 pd=6.51 as=0.58 ps=4.29 w=4 l=0.15
X5 start ng vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 ng p4 vdd vdd sky130_fd_pr__pfet_01v8 ad=13.76 pd=67.44 as=14.96 ps=83.74 w=64 l=0.35
X7 ng nm vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X8 p1 ng vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 ng vss 2.1f
C1 ng p1 0.4f
.ends
"""


def test_schematic_breaks_the_pair(cases):
    schematic = (cases.parent.parent / "circuits" / "lna_bias.spice").read_text()
    broken = break_gates(schematic, "lna_bias", "ng", ("p1", "p4"), "ng_loop")
    mn1 = [f"xmn1_{unit}" for unit in "abcd"]
    mn4 = [f"xmn4_{unit}{finger}" for unit in "abcdefghijklmnop" for finger in range(1, 5)]
    assert broken.devices == [(name, "p1") for name in mn1] + [(name, "p4") for name in mn4]
    assert device_count(broken.netlist, "lna_bias") == device_count(schematic, "lna_bias")
    edited = [line for line in broken.netlist.splitlines() if " ng_loop " in line]
    assert [line.split()[:5] for line in edited] == [
        [name, "p1", "ng_loop", "vss", "vss"] for name in mn1] + [
        [name, "p4", "ng_loop", "src4", "src4"] for name in mn4]


def test_extracted_fingers_are_all_broken():
    broken = break_gates(EXTRACTED, "lna_bias", "ng", ("p1", "p4"), "ng_loop")
    assert broken.devices == [("X0", "p1"), ("X1", "p4"), ("X2", "p4"), ("X3", "p4"), ("X4", "p4")]
    assert device_count(broken.netlist, "lna_bias") == device_count(EXTRACTED, "lna_bias") == 11
    assert device_count(broken.netlist, "lna_core") == 1

    lines = broken.netlist.splitlines()
    assert "X3 SRC4 ng_loop P4 SRC4 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15" in lines
    assert lines[3] == EXTRACTED.splitlines()[3]
    untouched = [line for line in EXTRACTED.splitlines() if line.split()[:1] in (
        ["X5"], ["X6"], ["X7"], ["X8"], ["C0"], ["C1"])]
    assert all(line in lines for line in untouched)


def test_edit_refuses_a_netlist_without_the_gate():
    netlist = re.sub(r"\bng\b", "nq", EXTRACTED, flags=re.IGNORECASE)
    assert "ng " not in netlist.lower()
    with pytest.raises(LoopEditError, match="no nfet"):
        break_gates(netlist, "lna_bias", "ng", ("p1", "p4"), "ng_loop")


def test_edit_refuses_a_missing_cell():
    with pytest.raises(LoopEditError, match="no subcircuit"):
        break_gates(EXTRACTED, "lna_gain", "ng", ("p1", "p4"), "ng_loop")


def test_edit_refuses_a_cell_cut_short():
    netlist = EXTRACTED[: EXTRACTED.rindex(".ends")]
    with pytest.raises(LoopEditError, match="no .ends"):
        break_gates(netlist, "lna_bias", "ng", ("p1", "p4"), "ng_loop")


def test_edit_refuses_a_node_in_use():
    with pytest.raises(LoopEditError, match="already exists"):
        break_gates(EXTRACTED, "lna_bias", "ng", ("p1", "p4"), "nm")


def test_probe_goes_inside_the_cell():
    broken = break_gates(EXTRACTED, "lna_bias", "ng", ("p1", "p4"), "ng_loop")
    edited = insert_probe(broken.netlist, "lna_bias", "ng", "ng_loop")
    lines = edited.splitlines()
    ends = len(lines) - 1
    assert lines[ends] == ".ends"
    assert lines[ends - 2:ends] == probe_lines("ng", "ng_loop")
    assert device_count(edited, "lna_bias") == device_count(EXTRACTED, "lna_bias") + 2
    with pytest.raises(LoopEditError, match="already holds"):
        insert_probe(edited, "lna_bias", "ng", "ng_loop")


def test_statements_join_continuations_and_glue_keys():
    netlist = "* title\nxa d g s b nfet w = 4\n+ l=0.15\n\n.ends\n"
    assert statements(netlist) == [
        ["*", "title"], ["xa", "d", "g", "s", "b", "nfet", "w=4", "l=0.15"], [], [".ends"]]
    assert positional(statements(netlist)[1]) == ["xa", "d", "g", "s", "b", "nfet"]
