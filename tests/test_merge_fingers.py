# ==============================================================================
# test_merge_fingers.py  Tests of the finger merge for extracted netlists
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from merge_fingers import merge  # noqa: E402

NETLIST = """* test
.subckt core A B P G
X0 A g P P sky130_fd_pr__pfet_01v8_hvt ad=0.7 pd=5 as=1.4 ps=10 w=5 l=0.15
X1 P g A P sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2 as=0.6 ps=4 w=3 l=0.15
X2 B g P P sky130_fd_pr__pfet_01v8_hvt ad=0.7 pd=5 as=0.7 ps=5 w=5 l=0.15
X3 A h P P sky130_fd_pr__pfet_01v8_hvt ad=0.7 pd=5 as=0.7 ps=5 w=5 l=0.5
C0 A B 2.5f
C1 A P 1e-15
.ends core
""".splitlines(True)


def device(lines, drain, gate, source):
    found = [line.split() for line in lines if line.startswith("X")
             and line.split()[1:4] == [drain, gate, source]]
    assert len(found) == 1, found
    return dict(field.split("=") for field in found[0][6:])


# ------------------------------------------------------------------------------
# Known sums
# ------------------------------------------------------------------------------

def test_flipped_finger_areas_follow_their_nets():
    merged = merge(NETLIST)
    values = device(merged, "A", "g", "P")
    assert values["w"] == "8"
    assert values["nf"] == "2"
    assert abs(float(values["ad"]) - 1.3) < 1e-9
    assert abs(float(values["as"]) - 1.7) < 1e-9
    assert abs(float(values["pd"]) - 9) < 1e-9
    assert abs(float(values["ps"]) - 12) < 1e-9


def test_other_gates_and_lengths_stay_apart():
    merged = merge(NETLIST)
    assert sum(line.startswith("X") for line in merged) == 3
    assert device(merged, "A", "g", "P")["l"] == "0.15"
    assert device(merged, "B", "g", "P")["w"] == "5"


def test_capacitors_and_subcircuit_kept():
    merged = merge(NETLIST)
    assert "C0 A B 2.5f" in merged
    assert "C1 A P 1e-15" in merged
    assert merged[1].startswith(".subckt core")
    assert merged[-1] == ".ends core"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_width_fails():
    broken = [line.replace(" w=5", "") for line in NETLIST]
    try:
        merge(broken)
    except (KeyError, ValueError):
        return
    raise AssertionError("a finger without w was accepted")


def test_empty_netlist_fails():
    try:
        merge([".subckt core A\n", ".ends core\n"])
    except ValueError:
        return
    raise AssertionError("a netlist without transistors was accepted")


if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            test()
    print("merge_fingers: all tests passed")
