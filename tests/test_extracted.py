import pytest

from measure import MeasureError, extracted

SCHEMATIC = """.subckt amp vdd vss in out tail
XMT tail bias vss vss sg13_lv_nmos w=2u l=2u ng=1 m=4
XMP out in tail vss sg13_lv_nmos w=4u l=1u ng=2 m=1
XC1 out vss cap_cmim w=5u l=5u m=1
.ends
"""

DRAWN = """.subckt amp vdd vss in out tail
X0 vss vss vss vss sg13_lv_nmos w=2u l=2u
X1 vss bias tail vss sg13_lv_nmos w=2u l=2u
X2 tail in out vss
+ sg13_lv_nmos w=4u l=1u
.ends
.subckt other a b
X0 a b a b sg13_lv_nmos w=1u l=1u
.ends
"""

DECK = ["let tail = @n.xdut.xamp.xmt.nsg13_lv_nmos[vds] - @n.xdut.xamp.xmt.nsg13_lv_nmos[vdss]",
        "let pair = @n.xdut.xamp.xmp.nsg13_lv_nmos[vds]", "let other = @n.xdut.xrest.xmp.nsg13_lv_nmos[vds]"]


def devices():
    return extracted.subckt_devices(SCHEMATIC, "amp"), extracted.subckt_devices(DRAWN, "amp")


def test_devices_of_one_subcircuit_with_continuations():
    schematic, drawn = devices()
    assert schematic == {"xmt": ("sg13_lv_nmos", "tail", "bias", "vss"), "xmp": ("sg13_lv_nmos", "out", "in", "tail")}
    assert drawn["x2"] == ("sg13_lv_nmos", "tail", "in", "out")
    assert set(drawn) == {"x0", "x1", "x2"}


def test_references_move_to_the_device_on_the_same_nets_either_way_round():
    schematic, drawn = devices()
    lines = extracted.map_references(DECK, "xdut.xamp.", schematic, drawn)
    assert lines[0] == "let tail = @n.xdut.xamp.x1.nsg13_lv_nmos[vds] - @n.xdut.xamp.x1.nsg13_lv_nmos[vdss]"
    assert lines[1] == "let pair = @n.xdut.xamp.x2.nsg13_lv_nmos[vds]"
    assert lines[2] == DECK[2]


def test_schematic_netlist_leaves_the_references():
    schematic, _ = devices()
    assert extracted.map_references(DECK, "xdut.xamp.", schematic, schematic) == DECK


def test_missing_counterpart_and_unknown_device_fail():
    schematic, drawn = devices()
    del drawn["x1"]
    with pytest.raises(MeasureError, match="no extracted device"):
        extracted.map_references(DECK, "xdut.xamp.", schematic, drawn)
    with pytest.raises(MeasureError, match="neither"):
        extracted.map_references(["@n.xdut.xamp.xmq.nsg13_lv_nmos[vds]"], "xdut.xamp.", schematic, drawn)
    with pytest.raises(MeasureError, match="no subcircuit"):
        extracted.subckt_devices(DRAWN, "nothing")
