import pytest

from gazelle5 import MeasureError, wiring


def test_symmetric_fork():
    # two terminals, 1 ohm each to a node, then 0.5 ohm to the port
    resistors = [("r1", "a", "n", 1.0), ("r2", "b", "n", 1.0), ("r3", "n", "port", 0.5)]
    assert wiring.effective(resistors, ["a", "b"], ["port"]) == pytest.approx(1.0)


def test_unequal_branches_weigh_by_power():
    # I/2 through 1 and 3 ohm dissipates (1 + 3)/4 I^2, not the 0.75 ohm of the two in parallel
    resistors = [("r1", "a", "port", 1.0), ("r2", "b", "port", 3.0)]
    assert wiring.effective(resistors, ["a", "b"], ["port"]) == pytest.approx(1.0)


def test_group_to_group():
    # one plate feeding two drains through 2 ohm and then 1 ohm each
    resistors = [("r1", "plate", "n", 2.0), ("r2", "n", "d1", 1.0), ("r3", "n", "d2", 1.0)]
    assert wiring.effective(resistors, ["plate"], ["d1", "d2"]) == pytest.approx(2.5)


def test_shared_terminal_counts_once_a_finger():
    resistors = [("r1", "a", "port", 1.0), ("r2", "b", "port", 4.0)]
    # a carries two fingers' current, b one: (4/9 * 1 + 1/9 * 4) I^2
    assert wiring.effective(resistors, ["a", "a", "b"], ["port"]) == pytest.approx(8 / 9)


def test_unjoined_terminal_fails():
    resistors = [("r1", "a", "port", 1.0), ("r2", "b", "c", 1.0)]
    with pytest.raises(MeasureError):
        wiring.effective(resistors, ["a", "b"], ["port"])


CORE = """* gazelle5_core, extracted with resistance
.subckt gazelle5_core d g vbp vdd vss
Rw0 vss vss__t1 0.2
Rw1 vss__t1 vss__t2 0.2
Rw2 g g__t1 0.4
Rw3 d d__t1 0.1
Rw4 d d__t2 0.1
Rw5 vdd vdd__t1 0.2
Rw6 d d__t3 0.05
Rw7 vss vss__t3 0.05
X0 vss__t1 g__t1 d__t1 vss sg13_lv_nmos w=5u l=0.13u
X1 d__t2 g__t1 vss__t2 vss sg13_lv_nmos w=5u l=0.13u
X2 d__t1 gp vdd__t1 vdd sg13_lv_pmos w=3.33u l=0.13u
X3 d__t3 vss__t3 cap_cmim l=38u w=38u
C0 d vss 1f
.ends gazelle5_core
"""


def test_core_table():
    figures = {path.name: ohms for path, ohms in wiring.table(CORE, "gazelle5_core")}
    # M1's sources sit at 0.2 I and 0.3 I, with I through the first 0.2 ohm and I/2 on
    assert figures["core_m1_source"] == pytest.approx(0.25)
    assert figures["core_m1_gate"] == pytest.approx(0.4)
    assert figures["core_m2_source"] == pytest.approx(0.2)
    assert figures["core_cd_top"] == pytest.approx(0.05)
    assert figures["core_cd_bottom"] == pytest.approx(0.05)


def test_capacitance_only_netlist_is_refused():
    text = CORE.replace("Rw", "* Rw")
    with pytest.raises(MeasureError):
        wiring.table(text, "gazelle5_core")
