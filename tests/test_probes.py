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


BUFFER = """* gazelle5_buffer, extracted
.subckt gazelle5_buffer g out pd pdb vdd vss
X26 net_89 og vss rppd l=10u w=0.5u b=0
X27 net_89 fb vss rppd l=10u w=0.5u b=0
X36 og net_82 vss rhigh l=6.25u w=0.5u b=0
X40 fb pdb out vss sg13_lv_nmos w=0.5u l=0.13u
Cw160 net_89 vss 1.9e-17
Cw161 net_89 out 2.2e-18
.ends gazelle5_buffer
"""


def test_feedback_resistor_segments_and_the_one_at_fb():
    found = probes.feedback_resistor(BUFFER)
    assert found.segments == ["x26", "x27"]
    assert found.name == "x27" and found.sign == -1


def test_feedback_resistor_of_the_schematic_and_reversed_segment():
    schematic = ".subckt gazelle5_buffer g out pd pdb vdd vss\nXRF og fb vss rppd w=0.5u l=20u\n.ends\n"
    assert probes.feedback_resistor(schematic) == probes.Resistor(["xrf"], "xrf", -1)
    reversed_end = BUFFER.replace("X27 net_89 fb vss", "X27 fb net_89 vss")
    assert probes.feedback_resistor(reversed_end).sign == 1


@pytest.mark.parametrize("text, message", [
    (BUFFER.replace("X27 net_89 fb vss rppd", "X27 net_89 fbx vss rppd"), "0 rppd segments on fb"),
    (BUFFER.replace("X40 fb pdb out", "X40 net_89 pdb out"), "ends on net_89"),
    (BUFFER.replace("X26 net_89 og", "X26 net_89 s2"), "ends on"),
])
def test_feedback_resistor_broken_chain_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        probes.feedback_resistor(text)


def test_buffer_command_prints_the_segment(tmp_path, capsys):
    path = tmp_path / "buffer.spice"
    path.write_text(BUFFER)
    assert cli.main(["probes", str(path), "--buffer"]) == 0
    out = capsys.readouterr().out
    assert "set rfb_device = n.xbuf.x27.nr1\n" in out and "set rfb_sign = -1\n" in out
    assert cli.main(["probes", str(tmp_path / "none.spice"), "--buffer"]) == 1


# fingers of the core extracted with resistance: each terminal is a piece NET__SUFFIX of its net
RESISTIVE = """* gazelle5_core, extracted with resistance
.subckt gazelle5_core d g vbp vdd vss
Rw0 g g__label0xt1 27.3
Rw1 vss vss__label4xt2 0.5
X0 vss__label4xt2 g__label0xt1 d__label1xt3 vss__label4xt1 sg13_lv_nmos w=5u l=0.13u
X1 d__label1xt4 g__label0xt1 vss__label4xt5 vss__label4xt1 sg13_lv_nmos w=5u l=0.13u
X2 vdd__label3xt1 gp d__label1xt6 vdd__label3xt0 sg13_lv_pmos w=3.33u l=0.13u
X3 d__label1xt7 gp vdd__label3xt2 vdd__label3xt0 sg13_lv_pmos w=3.33u l=0.13u
.ends gazelle5_core
"""


def test_resistive_core_reads_each_piece_as_its_net():
    devices = probes.core(RESISTIVE)
    assert devices["m1"] == probes.Device("x1", 2)
    assert devices["m2"] == probes.Device("x3", 2)
