"""Split of the merged transconductor devices for mismatch samples."""

import pytest

from benches.finger_groups import GroupError, split_groups

CORE = """* core
.subckt cherm_core VDD VSS RAWP_C GPP_C head_c srcp_c SUMP LOP_C INP_C
X74 RAWP_C GPP_C head_c VDD sg13_lv_pmos w=2.55e-05 l=0.13u ng=85 ad=4.98e-12 as=6.69e-12 pd=5.96e-05 ps=8.24e-05
X75 RAWP_C GPP_C srcp_c VSS sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=1e-12 as=1e-12 pd=1e-05 ps=1e-05
X9 INP_C LOP_C SUMP VSS sg13_lv_nmos w=2.04e-05 l=0.13u ng=10 ad=4.488e-12 as=3.876e-12 pd=2.888e-05 ps=2.42e-05
X80 head_c VSS VDD VDD sg13_lv_pmos w=1.02e-04 l=0.13u ng=170
C1 RAWP_C VSS 1f
.ends cherm_core
.subckt other A B
X1 RAWP A B B sg13_lv_nmos w=10u l=0.13u ng=40
.ends other
"""


def devices(text, name):
    return [line.split() for line in text.splitlines() if line.split() and line.split()[0].startswith(name)]


def sizes(line):
    return dict(word.split("=", 1) for word in line[6:])


def test_groups_keep_the_merged_size():
    text, count_in, count_out = split_groups(CORE)
    parts = devices(text, "X74_")
    assert len(parts) == 6
    assert sum(int(sizes(part)["ng"]) for part in parts) == 85
    assert max(int(sizes(part)["ng"]) for part in parts) <= 16
    for key, total in (("w", 2.55e-05), ("ad", 4.98e-12), ("pd", 5.96e-05)):
        assert sum(float(sizes(part)[key]) for part in parts) == pytest.approx(total, rel=1e-5)
    assert all(part[1:6] == ["RAWP_C", "GPP_C", "head_c", "VDD", "sg13_lv_pmos"] for part in parts)
    assert (count_in, count_out) == (2, 7)


def test_only_transconductor_devices_of_the_core_are_split():
    text, _, _ = split_groups(CORE)
    assert devices(text, "X75") == [CORE.splitlines()[3].split()]
    assert len(devices(text, "X9")) == 1 and len(devices(text, "X80")) == 1
    assert "X1 RAWP A B B sg13_lv_nmos w=10u l=0.13u ng=40" in text
    assert "C1 RAWP_C VSS 1f" in text


def test_unreadable_netlists_fail():
    with pytest.raises(GroupError, match="no subcircuit"):
        split_groups(CORE.replace("cherm_core", "nokit_core"))
    with pytest.raises(GroupError, match="continuation"):
        split_groups(CORE.replace("C1 RAWP_C VSS 1f", "C1 RAWP_C\n+ VSS 1f"))
    with pytest.raises(GroupError, match="not a size"):
        split_groups(CORE.replace("w=2.55e-05", "w=25.5um"))
    with pytest.raises(GroupError, match="no transconductor"):
        split_groups(".subckt cherm_core A\nR1 A 0 1k\n.ends\n")
