import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FINGERS = [
    ".subckt core A B G S",
    "X0 A G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2.5u l=0.5u pre_layout=0",
    "X1 S G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=2.5u l=0.5u pre_layout=0",
    "X2 A G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2.5u l=1u pre_layout=0",
    "X3 B G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2.5u l=0.5u pre_layout=0",
    "X5 A G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0",
    "X4 A B VSS rppd l=10u w=0.5u b=0",
    "Cw0 A VSS 1.5e-15",
    ".ends",
]


def devices(lines):
    return {line.split()[0]: merge_fingers.parameters(" ".join(line.split()[6:]))
            for line in lines if merge_fingers.MOS.match(line)}


def test_parallel_fingers_merge_with_flipped_areas():
    merged = devices(merge_fingers.merge(FINGERS))
    # X1 is X0 drawn the other way round: its source area is the group's drain area
    assert set(merged) == {"X0", "X2", "X3", "X5"}
    assert merged["X0"]["w"] == "2.5u"
    assert merged["X0"]["m"] == "2"
    assert float(merged["X0"]["ad"]) == pytest.approx(3e-12)
    assert float(merged["X0"]["as"]) == pytest.approx(2.5e-12)
    assert float(merged["X0"]["pd"]) == pytest.approx(8e-6)
    assert float(merged["X0"]["ps"]) == pytest.approx(7e-6)


def test_other_width_length_or_net_stays_apart_and_the_rest_is_kept():
    merged = merge_fingers.merge(FINGERS)
    assert devices(merged)["X2"]["m"] == "1"
    assert devices(merged)["X3"]["m"] == "1"
    for line in ("X4 A B VSS rppd l=10u w=0.5u b=0", "Cw0 A VSS 1.5e-15", ".ends"):
        assert line in merged


@pytest.mark.parametrize("bad", [
    "X0 A G S VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u l=0.5u",
    "X0 A G S VSS sg13_lv_nmos w=2.5u l=0.5u",
    "X0 A G S VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=2.5u l=0.5u m=2",
    "X0 A G S VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=2.5x l=0.5u",
    "X0 A G S VSS sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=2.5u l=0.5u junk",
])
def test_garbled_device_fails(bad):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([bad])


def test_continuation_lines_fail(tmp_path):
    source = tmp_path / "a.spice"
    source.write_text("X0 A G S VSS sg13_lv_nmos\n+ w=2.5u l=0.5u\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main([str(source), str(tmp_path / "b.spice")])


# coupling fingers with drain and source on one net, as Magic writes them: the drain holds one
# diffusion strip, the source 0, or on the net's first such finger the net's whole Metal1
SAME_NET = [
    "X21 X2_N L2 X2_N REF sg13_lv_pmos ad=2.414p pd=14.88u as=0.223n ps=2.55616m w=7.1u l=1.5u pre_layout=0",
    "X22 X2_N L2 X2_N REF sg13_lv_pmos ad=2.414p pd=14.88u as=0 ps=0 w=7.1u l=1.5u pre_layout=0",
    "X23 X2_N L3 X2_N REF sg13_lv_pmos ad=2.414p pd=14.88u as=0 ps=0 w=7.1u l=1.5u pre_layout=0",
    "X24 X2_N L3 X2_N REF sg13_lv_pmos ad=2.414p pd=14.88u as=0 ps=0 w=7.1u l=1.5u pre_layout=0",
    "X25 X2_N L3 REF REF sg13_lv_pmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=1.5u pre_layout=0",
]


def test_same_net_fingers_have_both_strips_on_both_ends():
    merged = devices(merge_fingers.merge(SAME_NET))
    for name, count in (("X21", "2"), ("X23", "2")):
        device = merged[name]
        assert device["m"] == count
        # each end one strip of 7.1 um by 0.34 um: neither 0 nor the net's Metal1
        for end, expected in (("ad", 2.414e-12), ("as", 2.414e-12), ("pd", 14.88e-6),
                              ("ps", 14.88e-6)):
            assert float(device[end]) == pytest.approx(expected, rel=1e-6), (name, end)
    # a device between two nets keeps its ends as extracted
    assert float(merged["X25"]["as"]) == pytest.approx(1.71e-12)
    assert float(merged["X25"]["ad"]) == pytest.approx(3.06e-12)


def test_no_merged_device_has_an_end_of_zero():
    for device in devices(merge_fingers.merge(FINGERS + SAME_NET)).values():
        for end in ("ad", "as", "pd", "ps"):
            assert float(device[end]) > 0


@pytest.mark.parametrize("bad", [
    # a same-net finger with nothing on its drain
    "X0 X2_N L3 X2_N REF sg13_lv_pmos ad=0 pd=0 as=2.414p ps=14.88u w=7.1u l=1.5u pre_layout=0",
    # a device between two nets with an end of 0 would take the kit's default areas
    "X0 X2_N L3 REF REF sg13_lv_pmos ad=3.06p pd=18.68u as=0 ps=0 w=9u l=1.5u pre_layout=0",
])
def test_an_end_without_area_fails(bad):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([bad])
