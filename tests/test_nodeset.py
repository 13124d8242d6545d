"""The operating-point guess picks each node's value by the bench's setting."""

import pytest

from baulo import nodeset, rawdata


def test_value_follows_setting_in_order():
    low = {"v(xrig.xdut.fb)": 1.19, "v(xrig.xdut.gate)": 2.0}
    middle = {"v(xrig.xdut.fb)": 1.2, "v(xrig.xdut.gate)": 2.5}
    high = {"v(xrig.xdut.fb)": 1.21, "v(xrig.xdut.gate)": 3.0}
    lines = nodeset.nodeset_lines(low, middle, high)
    assert lines == [
        ".nodeset v(xrig.xdut.fb)={vset < 2 ? 1.19 : vset < 3 ? 1.2 : 1.21}",
        ".nodeset v(xrig.xdut.gate)={vset < 2 ? 2 : vset < 3 ? 2.5 : 3}",
    ]


def test_node_missing_from_one_setting_is_left_out():
    lines = nodeset.nodeset_lines({"v(a)": 1.0, "v(b)": 2.0}, {"v(a)": 1.0}, {"v(a)": 1.0, "v(b)": 2.0})
    assert len(lines) == 1 and lines[0].startswith(".nodeset v(a)=")


def test_corner_chosen_by_logic_supply():
    states = {
        1.6: ({"v(a)": 1.0}, {"v(a)": 2.0}, {"v(a)": 3.0}),
        1.95: ({"v(a)": 7.0}, {"v(a)": 8.0}, {"v(a)": 9.0}),
        1.8: ({"v(a)": 4.0}, {"v(a)": 5.0}, {"v(a)": 6.0}),
    }
    (line,) = nodeset.corner_lines(states)
    assert line == (".nodeset v(a)={vccd < 1.7 ? (vset < 2 ? 1 : vset < 3 ? 2 : 3)"
                    " : vccd < 1.875 ? (vset < 2 ? 4 : vset < 3 ? 5 : 6)"
                    " : (vset < 2 ? 7 : vset < 3 ? 8 : 9)}")


def test_corner_file_round_trip(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("v(a) 1 2 3\nv(b) 4 5 6\n")
    low, middle, high = nodeset.read_corner(path)
    assert low == {"v(a)": 1.0, "v(b)": 4.0} and high == {"v(a)": 3.0, "v(b)": 6.0}


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("v(a) 1 2\n")
    with pytest.raises(rawdata.MeasurementError):
        nodeset.read_corner(path)


def test_missing_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nparams = {vccd = 1.8}\n')
    with pytest.raises(rawdata.MeasurementError):
        nodeset.merge(tmp_path, tmp_path / "out.sp", limits)


def test_schematic_names_of_a_drawn_block():
    values = {"v(xrig.xdut.fb)": 1.2, "v(xrig.xdut.xcore.xbias_vbn)": 0.9, "v(xrig.xdut.xcore.xea_folda)": 0.5,
              "v(xrig.xdut.xcore.net_42_1_162_95)": 2.0, "v(xrig.xdut.xcore.x120)": 1.0}
    assert nodeset.schematic_names(values) == {
        "v(xrig.xdut.fb)": 1.2, "v(xrig.xdut.xcore.xbias.vbn)": 0.9, "v(xrig.xdut.xcore.xea.folda)": 0.5}
