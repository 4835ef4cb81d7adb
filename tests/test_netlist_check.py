import pytest

from sim import netlist_check

GOOD = """.subckt div2 vdd vss ck q
XM1 q ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; toggle
XM2 q ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
+ m=2
XR1 q vss vss rppd w=1u l=10u b=0
XC1 q vss cap_cmim w=10u l=10u
Cw1 q vss 1f ; wire
.ends
"""


def faults_of(text, own=("div2",)):
    (name, (ports, body)), = netlist_check.subcircuits(text).items()
    return netlist_check.check_block(name, ports, body, set(own))


def test_a_clean_block_passes():
    assert faults_of(GOOD) == []


def test_m_on_an_own_subcircuit_is_caught():
    text = GOOD.replace("Cw1 q vss 1f ; wire", "Xinner vdd vss ck q div2 m=2")
    assert any("m=" in fault for fault in faults_of(text))


def test_missing_junction_area_is_caught():
    text = GOOD.replace(" as=0.34p", "", 1)
    assert any("junction as" in fault for fault in faults_of(text))


def test_plain_passives_and_sources_are_caught():
    for line, word in (("R1 q vss 1k", "resistor"), ("C1 q vss 1p", "wire load"),
                       ("V1 q vss 1", "not a kit device"), ("XU q vss nokit_res", "neither")):
        text = GOOD.replace("Cw1 q vss 1f ; wire", line)
        assert any(word in fault for fault in faults_of(text)), line


def test_wrong_port_order_is_caught():
    text = GOOD.replace(".subckt div2 vdd vss ck q", ".subckt div2 vss vdd ck q")
    assert any("ports" in fault for fault in faults_of(text))


def test_garbled_files_fail():
    with pytest.raises(ValueError):
        netlist_check.subcircuits(".subckt div2 vdd vss ck q\nXM1 q ck vss vss sg13_lv_nmos\n")
    with pytest.raises(ValueError):
        netlist_check.subcircuits("+ w=1u\n")
    with pytest.raises(ValueError):
        netlist_check.subcircuits("XM1 q ck vss vss sg13_lv_nmos\n")
