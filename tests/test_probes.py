import pytest

from gazelle5 import MeasureError, cli, probes

SCHEMATIC = """* core
.subckt gazelle5_core d g vbp vdd vss
XM1 d g vss vss sg13_lv_nmos w=240u l=0.13u ng=48
XM2 d gp vdd vdd sg13_lv_pmos w=186.48u l=0.13u ng=56
XRB gp vbp vss rppd w=0.5u l=2.5u
.ends gazelle5_core
"""

# fingers of the extracted core, some with drain and source swapped, in any order
EXTRACTED = """* gazelle5_core, extracted
.subckt gazelle5_core d g vbp vdd vss
X0 vss g d vss sg13_lv_nmos ad=0.95p w=5u l=0.13u
X1 vdd gp d vdd sg13_lv_pmos w=3.33u l=0.13u
X2 vss g d vss sg13_lv_nmos w=5u l=0.13u
X3 d g vss vss sg13_lv_nmos w=5u l=0.13u
X4 d gp vdd vdd sg13_lv_pmos w=3.33u l=0.13u
X5 d
+ gp vdd vdd sg13_lv_pmos w=3.33u l=0.13u
X6 gp vbp vss rppd l=2.5u w=0.5u
.ends gazelle5_core
.subckt gazelle5_band g band1 band0 pdb vdd vss
X0 d g vss vss sg13_lv_nmos w=7u l=0.13u
.ends gazelle5_band
"""


def test_schematic_core_is_one_instance_each():
    devices = probes.core(SCHEMATIC)
    assert devices["m1"] == probes.Device("xm1", 1)
    assert devices["m2"] == probes.Device("xm2", 1)


def test_extracted_core_counts_every_finger_and_picks_the_normal_one():
    devices = probes.core(EXTRACTED)
    assert devices["m1"] == probes.Device("x3", 3)
    assert devices["m2"] == probes.Device("x4", 3)


def test_other_subcircuits_are_not_counted():
    # the band's NMOS has the same nodes by name, but lies in another subcircuit
    assert probes.core(EXTRACTED)["m1"].instances == 3


def test_control_lines_name_the_osdi_device():
    text = probes.control(probes.core(EXTRACTED))
    assert "set m1_device = n.xcore.x3.nsg13_lv_nmos" in text
    assert "set m2_instances = 3" in text
    assert text.startswith(".control\n") and text.endswith(".endc\n")


def test_only_reversed_fingers_fails():
    text = EXTRACTED.replace("X3 d g vss vss", "X3 vss g d vss")
    with pytest.raises(MeasureError, match="no sg13_lv_nmos with drain d"):
        probes.core(text)


def test_unequal_fingers_fail():
    text = EXTRACTED.replace("X2 vss g d vss sg13_lv_nmos w=5u", "X2 vss g d vss sg13_lv_nmos w=10u")
    with pytest.raises(MeasureError, match="differ in width"):
        probes.core(text)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit gazelle5_core"):
        probes.core("* empty\n")


def test_command_prints_the_lines(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED)
    assert cli.main(["probes", str(path)]) == 0
    assert "set m2_device = n.xcore.x4.nsg13_lv_pmos" in capsys.readouterr().out


def test_command_fails_on_a_missing_file(tmp_path):
    assert cli.main(["probes", str(tmp_path / "none.spice")]) == 1


def test_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_bytes(b"\xff\xfe\x00 not a netlist")
    assert cli.main(["probes", str(path)]) == 1
