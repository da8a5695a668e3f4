import re
from pathlib import Path

import pytest

from iris import IrisError, kit
from conftest import CASES

CELL = "DFFHQNx2_ASAP7_75t_R"


def test_unknown_kit_is_refused():
    print("asking for the kit nokit")
    with pytest.raises(IrisError, match="nokit"):
        kit.get_kit("nokit")


def test_unset_kit_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(IrisError, match="PDK_ROOT is not set"):
        kit.get_kit()


def test_missing_cell_names_the_netlist():
    print("asking for a cell that the kit does not have")
    with pytest.raises(IrisError, match=r"NOSUCHx1_ASAP7_75t_R not found in .*asap7sc7p5t_28_R\.sp"):
        kit.write_netlist("NOSUCHx1_ASAP7_75t_R", Path("/nonexistent"))


def test_cell_without_flavour_is_refused():
    with pytest.raises(IrisError, match="flavour"):
        kit.flavour_of("DFFHQNx2")


def test_garbled_netlist_names_the_file():
    print("reading a netlist with a broken device line and no .ends")
    with pytest.raises(IrisError, match="garbled_netlist.sp"):
        kit.read_cell(CASES / "garbled_netlist.sp", "BROKEN_ASAP7_75t_R")


def test_copy_renames_devices_and_drops_width(tmp_path):
    path = kit.write_netlist(CELL, tmp_path)
    text = path.read_text()
    devices = [line for line in text.splitlines() if line.startswith("NM")]
    print(f"{len(devices)} devices copied")
    assert len(devices) == 26
    assert not any(" W=" in line or line.startswith("M") for line in text.splitlines())
    assert not list(tmp_path.glob("*.part"))


def test_doubled_length_is_caught_by_name(tmp_path):
    path = kit.write_netlist(CELL, tmp_path)
    text = path.read_text().replace("NM2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08",
                                    "NM2 N_M2_d N_M2_g VSS VSS nmos_rvt L=4e-08")
    path.write_text(text)
    print("comparing a copy whose NM2 has twice the kit's length")
    with pytest.raises(IrisError, match=f"{CELL}: device NM2 L=4e-08, kit has 2e-08"):
        kit.compare_devices(CELL, path)


def test_changed_fin_count_and_model_are_caught(tmp_path):
    path = kit.write_netlist(CELL, tmp_path)
    original = path.read_text()
    path.write_text(original.replace("NM25 N_M25_d N_M25_g VDD VDD pmos_rvt L=2e-08 nfin=3",
                                     "NM25 N_M25_d N_M25_g VDD VDD pmos_rvt L=2e-08 nfin=4"))
    with pytest.raises(IrisError, match="NM25 NFIN=4"):
        kit.compare_devices(CELL, path)
    path.write_text(original.replace("NM0 VSS N_M0_g N_M0_s VSS nmos_rvt", "NM0 VSS N_M0_g N_M0_s VSS nmos_lvt"))
    with pytest.raises(IrisError, match="NM0 model nmos_lvt"):
        kit.compare_devices(CELL, path)


def test_dropped_device_is_caught(tmp_path):
    path = kit.write_netlist(CELL, tmp_path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("NM7 ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(IrisError, match="M7 of the kit are missing"):
        kit.compare_devices(CELL, path)


def test_header_of_each_corner():
    expected = {"tt": (0.7, 25), "ff": (0.77, 0), "ss": (0.63, 100)}
    for corner, (vdd, temp) in expected.items():
        header = kit.read_header(corner)
        print(f"{corner}: {header['vdd']} V, {header['temp']} C")
        assert (header["vdd"], header["temp"]) == (vdd, temp)
        assert (header["slew_low"], header["slew_high"]) == (0.1, 0.9)


def test_garbled_and_incomplete_headers_stop():
    with pytest.raises(IrisError, match="garbled_header.lib is unreadable"):
        kit.parse_header(CASES / "garbled_header.lib")
    with pytest.raises(IrisError, match="header_without_units.lib: header lacks"):
        kit.parse_header(CASES / "header_without_units.lib")
    with pytest.raises(IrisError, match="not found"):
        kit.parse_header(CASES / "nothing_here.lib")


def test_area_from_lef():
    assert kit.cell_area(CELL) == pytest.approx(1.134 * 0.27)
    with pytest.raises(IrisError, match="no SIZE"):
        kit.cell_area("NOSUCHx1_ASAP7_75t_R")


# When groups

GATE = "ICGx3_ASAP7_75t_L"
FALL_TABLES = ("cell_fall", "fall_transition")


def test_kit_arc_selects_the_timing_group_by_its_when_condition():
    either = kit.kit_arc(GATE, "CLK", "GCLK", "combinational_fall", "tt",
                         when="(ENA) + (!ENA * SE)", names=FALL_TABLES)

    # the kit writes "(!ENA * !SE)", and blanks and quotes do not matter
    neither = kit.kit_arc(GATE, "CLK", "GCLK", "combinational_fall", "tt", when='"(!ENA*!SE)"',
                          names=FALL_TABLES)
    print(f"cell_fall at 5 ps: {either['cell_fall'][2][0][:3]} and "
          f"{neither['cell_fall'][2][0][:3]}")
    assert sorted(either) == sorted(neither) == sorted(FALL_TABLES)
    assert either["cell_fall"][:2] == neither["cell_fall"][:2]
    assert either["cell_fall"][2] != neither["cell_fall"][2]

    # the combinational group without a condition holds all four tables
    plain = kit.kit_arc(GATE, "CLK", "GCLK", "combinational", "tt")
    assert sorted(plain) == sorted(kit.ARC_TABLES)

    for when, message in (("ENA * SE", "0 combinational_fall arcs when ENA * SE, not one"),
                          (None, "0 combinational_fall arcs without a when condition, not one")):
        print(f"when {when}")
        with pytest.raises(IrisError, match=re.escape(message)):
            kit.kit_arc(GATE, "CLK", "GCLK", "combinational_fall", "tt", when=when,
                        names=FALL_TABLES)
    assert kit.condition('"(ENA) + (!ENA * SE)"') == "(ENA)+(!ENA*SE)"
    assert kit.condition(None) is None
