import pytest

from benches.bias_sensitivity import rb_geometry, rb_sigma, subcircuits, with_rb_step

FINGER = "sky130_fd_pr__res_high_po w=2.85 l=15.7"

# RB as four fingers in parallel, and as four pairs in series, one pair on a switch
PARALLEL = "\n".join([".subckt lna_bias en src4 vss",
                      *[f"xrb_{name} src4 vss vss {FINGER}" for name in "abcd"],
                      ".ends lna_bias"])
PAIRS = "\n".join([".subckt lna_bias en src4 vss",
                   *[f"xrb_{name}1 src4 rb_{name} vss {FINGER}\n"
                     f"xrb_{name}2 rb_{name} {'rb_switch' if name == 'd' else 'vss'} vss {FINGER}"
                     for name in "abcd"],
                   ".ends lna_bias"])


def finger_lines(text):
    return [line for line in text.splitlines() if line.startswith(("xrb", "rstep"))]


def test_step_sits_between_the_top_node_and_every_parallel_finger():
    lines = finger_lines(with_rb_step(PARALLEL))
    assert [line.split()[1] for line in lines[:4]] == ["rb_step"] * 4
    assert lines[-1] == "rstep src4 rb_step 1"


def test_step_moves_only_the_top_finger_of_each_pair():
    lines = finger_lines(with_rb_step(PAIRS))
    assert [line.split()[1] for line in lines[:-1]] == ["rb_step", "rb_a", "rb_step", "rb_b",
                                                         "rb_step", "rb_c", "rb_step", "rb_d"]
    assert lines[-1] == "rstep src4 rb_step 1"


def test_geometry_counts_fingers_and_fingers_in_series():
    assert rb_geometry(subcircuits(PARALLEL)) == ("xrb_a", 2.85, 15.7, 4, 1)
    assert rb_geometry(subcircuits(PAIRS)) == ("xrb_a1", 2.85, 15.7, 8, 2)


def test_geometry_refuses_unequal_branches():
    text = PARALLEL.replace(".ends", f"xrb_e src4 rb_e vss {FINGER}\nxrb_f rb_e vss vss {FINGER}\n.ends")
    with pytest.raises(SystemExit, match="equal branches"):
        rb_geometry(subcircuits(text))


def test_sigma_averages_every_finger_of_parallel_fingers_and_pairs():
    # One finger is 1800 ohm with 1 % of sigma. Four in parallel are 450 ohm
    # with 1 % / sqrt(4), and four pairs are 900 ohm with 1 % / sqrt(8).
    constants = {"sw_mm_sky130_fd_pr__res_high_po": 0.01,
                 "sw_mm_sky130_fd_pr__res_generic_po_head": 0.0}
    finger = {"rbody": 1800.0, "rhead": 0.0, "rb_w": 1.0, "rb_l": 1.0}
    parallel = rb_sigma(constants, dict(finger, rb_count=4, rb_series=1))
    pairs = rb_sigma(constants, dict(finger, rb_count=8, rb_series=2))
    assert parallel / 450.0 == pytest.approx(0.01 / 4 ** 0.5)
    assert pairs / 900.0 == pytest.approx(0.01 / 8 ** 0.5)
