import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from merged_netlist import NetlistError, convert, schematic_names

PORTS = ["VDD", "VSS", "IN", "OUT"]
SCRIPT = os.path.join(ROOT, "scripts", "merged_netlist.py")


def case():
    with open(os.path.join(CASES, "flat_extraction.spice")) as handle:
        return handle.read()


def devices(netlist):
    found = []
    for line in netlist.splitlines():
        if line.startswith("XM"):
            words = line.split()
            found.append((words[1:6], dict(word.split("=") for word in words[6:])))
    return found


def three_micron(netlist):
    return [values for _, values in devices(netlist) if values["w"] == "3"][0]


def test_fingers_merge_with_their_areas_summed_and_mult_beside_m():
    netlist, fingers, merged = convert(case(), "cell", PORTS)
    assert (fingers, merged) == (5, 3)
    assert netlist.splitlines()[0] == ".subckt cell VDD VSS IN OUT"
    three = three_micron(netlist)
    assert three["m"] == three["mult"] == "3"
    # drain totals 3 x 0.495; the source's 0.93 + 0.495 + 0.93 over three fingers
    assert 3 * float(three["ad"]) == pytest.approx(1.485)
    assert 3 * float(three["as"]) == pytest.approx(2.355)
    assert 3 * float(three["ps"]) == pytest.approx(16.57)


def test_swapped_source_and_drain_swap_their_areas():
    single = case().replace("X1 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33",
                            "X1 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.7 ps=5.0")
    netlist, _, _ = convert(single, "cell", PORTS)
    three = three_micron(netlist)
    # the finger listed as VSS IN OUT has its drain on VSS, so its 0.7 belongs to OUT
    assert 3 * float(three["ad"]) == pytest.approx(0.495 + 0.7 + 0.495)
    assert 3 * float(three["as"]) == pytest.approx(0.93 + 0.2 + 0.93)


def test_other_sizes_and_models_stay_apart_and_passives_are_kept():
    netlist, _, _ = convert(case(), "cell", PORTS)
    assert sorted(values["m"] for _, values in devices(netlist)) == ["1", "1", "3"]
    assert "X5 OUT VDD VSS sky130_fd_pr__res_high_po w=2 l=2.7" in netlist
    assert "C1 IN OUT 0.2f" in netlist
    assert netlist.rstrip().endswith(".ends")


SCHEMATIC = """**.subckt cell VDD VSS IN OUT
XMPULL VSS IN OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=3 ad='0.29' as='0.29'
+ pd='2.58' ps='2.58' mult=1 m=1
XMUP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 mult=1 m=1
XMSMALL OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XR1 OUT VDD VSS sky130_fd_pr__res_high_po W=2 L=2.7 mult=1 m=1
**.ends
"""


def test_merged_devices_take_their_schematic_names():
    netlist, _, _ = convert(case(), "cell", PORTS, schematic_names(SCHEMATIC))
    names = [line.split()[0] for line in netlist.splitlines() if "fet" in line]
    # three 3 um fingers of a 9 um device of nf = 3, listed with source and drain the other way round
    assert "XMPULL" in names
    assert "XMUP" in names
    # the 1 um finger has no schematic device of its size, so it keeps a number
    assert "XMSMALL" not in names
    assert len(names) == 3


def test_shared_key_gives_no_name():
    twin = SCHEMATIC.replace("XMSMALL OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2",
                             "XMTWIN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3")
    assert "XMTWIN" not in schematic_names(twin).values()
    assert "XMPULL" not in schematic_names(twin).values()


def test_numbered_name_steps_aside_from_a_schematic_name():
    clash = SCHEMATIC.replace("XMUP ", "XM1 ")
    netlist, _, _ = convert(case(), "cell", PORTS, schematic_names(clash))
    names = [line.split()[0] for line in netlist.splitlines() if "fet" in line]
    assert names.count("XM1") == 1
    assert len(set(name.lower() for name in names)) == 3


def test_capacitor_cell_passes_through():
    text = ".subckt match_flat RFD RFOUT VSS\nXC0 RFD RFOUT sky130_fd_pr__cap_mim_m3_1 l=23.2 w=23.2\n" \
           "C0 RFOUT VSS 1.5f\n.ends\n"
    netlist, fingers, devices = convert(text, "match", ["RFD", "RFOUT", "VSS"])
    assert (fingers, devices) == (0, 0)
    assert "XC0 RFD RFOUT sky130_fd_pr__cap_mim_m3_1 l=23.2 w=23.2" in netlist.splitlines()


def test_scaled_areas_are_read_with_their_suffix():
    text = ".subckt decap_flat VDD VSS\n" \
           "X0 VSS G VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=14 as=0.4k ps=3.2k w=7 l=8\n" \
           "X1 VSS G VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=14 as=0 ps=0 w=7 l=8\n" \
           "X2 VDD G sky130_fd_pr__res_generic_po w=12 l=0.5\n.ends\n"
    netlist, fingers, merged = convert(text, "decap", ["VDD", "VSS"])
    assert (fingers, merged) == (2, 1)
    values = devices(netlist)[0][1]
    assert 2 * float(values["as"]) == pytest.approx(400)
    assert 2 * float(values["ps"]) == pytest.approx(3200)


def test_extraction_without_devices_fails():
    with pytest.raises(NetlistError, match="no devices"):
        convert(".subckt empty_flat A B\nC0 A B 1f\n.ends\n", "empty", ["A", "B"])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt cell_flat VDD VSS IN OUT", ".subckt cell_flat VSS VDD IN OUT"), "ports"),
    (lambda text: text.replace(".subckt cell_flat VDD VSS IN OUT\n", ""), "subckt"),
    (lambda text: text.replace(".ends\n", ""), "ends"),
    (lambda text: text.replace(" w=3 l=0.15\nX1", " l=0.15\nX1"), "w"),
    (lambda text: text.replace("w=1 l=0.15", "w=1 l=0.15 M=4"), "multiplied"),
    (lambda text: text.replace("ps=2.58 w=1", "ps=2.58\n+ w=1"), "continuation"),
    (lambda text: text.replace("ad=0.29 pd=2.58", "ad=0.29 2.58"), "parameter"),
    (lambda text: text.replace("ps=2.58 w=1", "ps=2.58q w=1"), "ps"),
])
def test_garbled_extraction_fails(change, message):
    with pytest.raises(NetlistError, match=message):
        convert(change(case()), "cell", PORTS)


def test_missing_schematic_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "flat_extraction.spice"),
                             str(tmp_path / "out.spice"), "--cell", "cell", "--ports", " ".join(PORTS),
                             "--schematic", str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice"),
                             "--cell", "cell", "--ports", " ".join(PORTS)], capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


COUPLED = """.subckt coupled_flat VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 IN OUT 0.2f
C1 VSS IN 1f
C2 OUT VSS 3f
C3 VDD OUT 2f
C4 IN VDD 0.3f
.ends
"""


def capacitors(netlist):
    found = {}
    for line in netlist.splitlines():
        if line.startswith("C"):
            words = line.split()
            value = words[3]
            found[(words[1], words[2])] = float(value[:-1]) * 1e-15 if value.endswith("f") else float(value)
    return found


def test_small_couplings_go_to_ground_at_both_ends_and_large_ones_stay():
    netlist, _, _ = convert(COUPLED, "coupled", PORTS, ground="VSS", threshold=0.5e-15)
    found = capacitors(netlist)
    assert found[("IN", "VSS")] == pytest.approx(1.5e-15)
    assert found[("OUT", "VSS")] == pytest.approx(3.2e-15)
    assert found[("VDD", "VSS")] == pytest.approx(0.3e-15)
    assert "C3 VDD OUT 2f" in netlist.splitlines()
    assert sum(found.values()) == pytest.approx(7.0e-15)


def test_without_a_ground_every_capacitor_stays():
    netlist, _, _ = convert(COUPLED, "coupled", PORTS)
    assert len(capacitors(netlist)) == 5


def test_dummy_with_every_terminal_on_one_net_is_dropped():
    netlist, fingers, merged = convert(COUPLED, "coupled", PORTS)
    assert (fingers, merged) == (2, 1)
    drain, gate, source, bulk, _ = devices(netlist)[0][0]
    assert (gate, bulk, sorted([drain, source])) == ("IN", "VSS", ["OUT", "VSS"])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("C0 IN OUT 0.2f", "C0 IN OUT tiny"), "capacitance"),
    (lambda text: text.replace("C2 OUT VSS 3f", "C2 OUT VSS"), "too few"),
])
def test_garbled_capacitor_fails(change, message):
    with pytest.raises(NetlistError, match=message):
        convert(change(COUPLED), "coupled", PORTS, ground="VSS", threshold=0.5e-15)


def test_ground_that_is_no_port_fails():
    with pytest.raises(NetlistError, match="no port"):
        convert(COUPLED, "coupled", PORTS, ground="GND", threshold=0.5e-15)
