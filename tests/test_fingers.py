# ----------------------------------------------------------------------------
# test_fingers.py    Merging the fingers of an extracted netlist
# ----------------------------------------------------------------------------

import pytest

from bobsled import fingers

NETLIST = """* extracted
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=5p pd=16u as=7p ps=32u w=2u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.5u pre_layout=0
X3 A B VSS VSS sg13_lv_pmos
+ ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
C0 A VSS 1f
C1 VSS A 2.5f
C2 A B 3f
R0 A B 10
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XC"}


def params(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_opposite_fingers_merge_with_areas_on_their_nets():
    merged, before, after = fingers.merge(NETLIST)
    assert (before, after) == (4, 3)
    line = devices(merged)["X0"]
    assert line.split()[1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    values = params(line)
    assert fingers.value(values["w"]) == pytest.approx(2e-6)
    assert values["m"] == "2"
    assert "ng" not in values
    # net A carries X0's drain (1p) and X1's source (7p), a mean of 4p a finger
    assert fingers.value(values["ad"]) == pytest.approx(4e-12)
    assert fingers.value(values["as"]) == pytest.approx(4e-12)
    assert fingers.value(values["pd"]) == pytest.approx(18e-6)
    assert fingers.value(values["ps"]) == pytest.approx(12e-6)
    assert "X1" not in devices(merged)


def test_other_width_and_estimated_areas_stay_apart():
    extra = ("X4 A G B VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=3u l=0.13u pre_layout=0\n"
             "X5 A G B VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u pre_layout=0\n"
             "X6 B G A VSS sg13_lv_nmos ad=2p pd=6u as=0 ps=0 w=2u l=0.13u pre_layout=0\n")
    merged, before, after = fingers.merge(NETLIST.replace("C0 A VSS", extra + "C0 A VSS"))
    assert (before, after) == (7, 5)
    found = devices(merged)
    assert params(found["X4"])["w"] == "3u"
    assert params(found["X4"])["m"] == "1"
    # a zero source area leaves both areas to the kit's estimate
    estimated = params(found["X5"])
    assert estimated["m"] == "2"
    assert all(fingers.value(estimated[key]) == 0 for key in ("ad", "as", "pd", "ps"))
    assert "X6" not in found


def test_other_length_and_continued_line_stay_apart():
    merged, _, _ = fingers.merge(NETLIST)
    found = devices(merged)
    assert params(found["X2"])["l"] == "0.5u"
    assert params(found["X3"])["m"] == "1"
    assert found["X3"].split()[1:5] == ["A", "B", "VSS", "VSS"]


def test_capacitors_between_the_same_nets_add():
    merged, _, _ = fingers.merge(NETLIST)
    found = devices(merged)
    assert fingers.value(found["C0"].split()[3]) == pytest.approx(3.5e-15)
    assert "C1" not in found
    assert fingers.value(found["C2"].split()[3]) == pytest.approx(3e-15)
    assert "R0 A B 10" in merged


def test_unparsed_word_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(NETLIST.replace("pre_layout=0\nX1", "stray\nX1", 1))


def test_missing_or_empty_input_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell A\nR0 A 0 1\n.ends\n")
    assert fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


UNIT = """.subckt driver P0 N0 OUTP OUTN VR VSS VDD
X1 VSS P0 n_pb VSS sg13_lv_nmos w=1u l=0.13u
X2 n_pg n_pb VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 n_t n_pg OUTP VSS sg13_lv_nmos ad=1p as=2p pd=1u ps=2u w=1u l=0.13u
X4 OUTN n_ng n_t VSS sg13_lv_nmos w=1u l=0.13u
X5 VR n_kg n_t VSS sg13_lv_nmos w=1u l=0.13u
X6 n_t n_gsa n_y VSS sg13_lv_nmos w=1u l=0.13u
X7 n_x n_gsb n_y VSS sg13_lv_nmos w=1u l=0.13u
X8 VSS n_vb n_x VSS sg13_lv_nmos w=1u l=1u
R1 n_vb VBN 1k
.ends
"""


def test_traced_unit_is_named_as_in_the_schematic():
    merged, _, _ = fingers.merge(UNIT)
    found = devices(merged.replace("\nxu0", "\nXxu0"))
    assert found["Xxu0_xmcs"].split()[1:4] == ["xu0_x", "xu0_vb", "VSS"]
    # the pair slice drawn source-first is turned round, areas with it
    pair = found["Xxu0_xmpp"].split()
    assert pair[1:4] == ["OUTP", "xu0_pg", "xu0_t"]
    assert params(found["Xxu0_xmpp"])["ad"] == "2e-12"
    assert found["Xxu0_xmpn"].split()[1:4] == ["OUTN", "xu0_ng", "xu0_t"]
    assert found["X7"].split()[1:4] == ["xu0_x", "n_gsb", "xu0_y"]
    assert "R1 xu0_vb VBN 1k" in merged


def test_unit_with_one_switch_is_traced():
    one = UNIT.replace("X6 n_t n_gsa n_y", "X6 n_t n_gs n_x").replace("X7 n_x n_gsb n_y", "X7 n_x n_gsb n_z")
    merged, _, _ = fingers.merge(one)
    found = devices(merged.replace("\nxu0", "\nXxu0"))
    assert found["X6"].split()[1:4] == ["xu0_t", "xu0_gs", "xu0_x"]
    assert found["Xxu0_xmcs"].split()[1:4] == ["xu0_x", "xu0_vb", "VSS"]


def test_broken_unit_chain_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(UNIT.replace("X4 OUTN n_ng n_t", "X4 OUTN n_ng n_other"))


def test_finger_given_with_m_counts_as_that_many_fingers():
    # two fingers of 2p, one of them written as m = 3: four fingers of 2p
    text = """.subckt cell A G VSS
X0 A G VSS VSS sg13_lv_nmos ad=2p pd=4u as=2p ps=4u w=1u l=0.13u
X1 A G VSS VSS sg13_lv_nmos ad=2p pd=4u as=2p ps=4u w=1u l=0.13u m=3
.ends
"""
    merged, _, after = fingers.merge(text)
    assert after == 1
    values = params(devices(merged)["X0"])
    assert values["m"] == "4"
    assert fingers.value(values["ad"]) == pytest.approx(2e-12)
    assert fingers.value(values["ps"]) == pytest.approx(4e-6)

