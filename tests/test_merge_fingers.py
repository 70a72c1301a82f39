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
