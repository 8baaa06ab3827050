import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_parallel as mp  # noqa: E402

NETLIST = """.subckt cell A B VSS
X0 A B VSS VSS sg13_hv_nmos ad=2.47p pd=13.38u as=0 ps=0 w=13u l=20u
X1 A B VSS VSS sg13_hv_nmos ad=2.47p pd=13.38u as=0 ps=0 w=13u l=20u
X2 A B VSS VSS sg13_hv_nmos ad=4.42p pd=26.68u as=0 ps=0 w=13u l=20u
X3 B A VSS VSS sg13_hv_nmos ad=2.47p pd=13.38u as=0 ps=0 w=13u l=20u
X4 VSS VSS VSS VSS sg13_hv_pmos w=1u l=1u
X5 VSS VSS VSS rppd l=10u w=1u
X6 A B VSS rppd l=10u w=1u
C0 A VSS 1f
.ends
"""


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_identical_parallel_devices_become_one_with_m():
    merged = instances(mp.merge(NETLIST))
    assert merged["X0"].endswith("m=2")
    assert "X1" not in merged


def test_devices_with_other_sizes_or_nets_stay_apart():
    merged = instances(mp.merge(NETLIST))
    assert "m=" not in merged["X2"]
    assert "m=" not in merged["X3"]
    assert merged["X6"] == "X6 A B VSS rppd l=10u w=1u"


def test_shorted_devices_are_dropped_and_the_rest_copied():
    text = mp.merge(NETLIST)
    merged = instances(text)
    assert "X4" not in merged and "X5" not in merged
    assert "C0 A VSS 1f" in text


def test_drain_and_source_swapped_with_their_areas_merge():
    text = (".subckt c A B T\nX0 A B T T sg13_hv_pmos ad=1.9p as=3.4p w=10u\n"
            "X1 T B A T sg13_hv_pmos ad=3.4p as=1.9p w=10u\n"
            "X2 T B A T sg13_hv_pmos ad=1.9p as=3.4p w=10u\n.ends\n")
    merged = instances(mp.merge(text))
    assert merged["X0"].endswith("m=2")
    assert "ad=3.4p" in merged["X2"] and "as=1.9p" in merged["X2"] and merged["X2"].startswith("X2 A B T T")


def test_existing_multipliers_add_up():
    text = ".subckt c A B\nX0 A B A A sg13_hv_pmos w=1u l=1u m=3\nX1 A B A A sg13_hv_pmos l=1u w=1u\n.ends\n"
    assert instances(mp.merge(text))["X0"].endswith("m=4")


def test_continuation_lines_are_joined():
    text = ".subckt c A B\nX0 A B A A sg13_hv_pmos\n+ w=1u l=1u\nX1 A B A A sg13_hv_pmos w=1u l=1u\n.ends\n"
    assert instances(mp.merge(text))["X0"].endswith("m=2")


def test_mos_with_three_nets_fails():
    with pytest.raises(mp.NetlistError):
        mp.merge(".subckt c A B\nX0 A B A sg13_hv_nmos w=1u l=1u\n.ends\n")


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    assert mp.main([str(source), str(tmp_path / "out.spice")]) == 1


def test_missing_file_fails(tmp_path):
    assert mp.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
