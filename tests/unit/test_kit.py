"""Kit discovery, netlist extraction and conversion for ngspice (no ngspice runs)."""
import re

import pytest

from ensettle import config
from ensettle.kit import KitError, extract_subckt, find_kit, read_liberty_header

DFF = "DFFHQNx1_ASAP7_75t_R"


def test_unknown_kit_nokit_is_a_clear_error():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        find_kit("nokit")


def test_missing_pdk_root_is_a_clear_error(tmp_path):
    with pytest.raises(KitError, match="no asap7 kit at"):
        find_kit("asap7", pdk_root=str(tmp_path), flow_home=str(tmp_path))
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        find_kit("asap7", pdk_root="", flow_home=str(tmp_path))


@pytest.mark.parametrize("kind,ports", [("cdl", ("CLK", "D", "QN", "VDD", "VSS")),
                                        ("pex", ("VSS", "VDD", "CLK", "D", "QN"))])
def test_extract_converts_devices_for_ngspice(kind, ports):
    sub = extract_subckt(find_kit(), kind, DFF)
    assert sub.ports == ports
    devices = [ln for ln in sub.text.splitlines() if ln.split() and ln.split()[-1].startswith("nfin=")]
    assert len(devices) == 24  # the flop's 24 transistors, in both kinds
    assert all(ln.startswith("N") for ln in devices)
    assert not re.search(r"\s[wW]=", sub.text)
    assert "$" not in sub.text
    assert sub.text.rstrip().splitlines()[-1].lower() == ".ends"
    # the instance line follows the netlist's own port order
    nets = {p: p.lower() for p in ports}
    assert sub.instance("X1", nets) == "X1 " + " ".join(p.lower() for p in ports) + " " + DFF


def test_pex_brings_its_parasitic_subcircuits():
    sub = extract_subckt(find_kit(), "pex", DFF)
    names = re.findall(r"^\.subckt (\S+)", sub.text, re.M | re.I)
    assert names[-1] == DFF and len(names) > 10
    assert all(n.startswith("PM_" + DFF) for n in names[:-1])


def test_unknown_cell_is_an_error():
    with pytest.raises(KitError, match="not found"):
        extract_subckt(find_kit(), "cdl", "NOSUCHCELL_ASAP7_75t_R")


def test_instance_rejects_missing_and_unknown_ports():
    sub = extract_subckt(find_kit(), "cdl", "INVx1_ASAP7_75t_R")
    with pytest.raises(KitError, match="no net given"):
        sub.instance("X1", {"A": "a"})
    with pytest.raises(KitError, match="unknown ports"):
        sub.instance("X1", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss", "B": "b"})


def test_shipped_header_matches_the_brief_and_corner():
    kit = find_kit()
    for rel in (config.TT.liberty_seq, config.TT.liberty_inv):
        h = read_liberty_header(kit.shipped_liberty(rel))
        assert (h.input_threshold_pct_rise, h.input_threshold_pct_fall) == (50, 50)
        assert (h.output_threshold_pct_rise, h.output_threshold_pct_fall) == (50, 50)
        assert (h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise) == (10, 90)
        assert (h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall) == (10, 90)
        assert h.slew_derate_from_library == 1
        assert h.time_unit_s == 1e-12 and h.cap_unit_f == 1e-15 and h.voltage_unit_v == 1.0
        assert h.nom_temperature_c == config.TT.temp_c == 25.0
        assert h.nom_voltage_v == config.TT.vdd_v == 0.7
        assert h.slew_fraction == pytest.approx(0.8)
