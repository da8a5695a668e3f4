import importlib.util

import pytest

from iris import IrisError, kit
from conftest import ROOT

GATE = "ICGx3_ASAP7_75t_L"


def fault_step():
    spec = importlib.util.spec_from_file_location("icg_length", ROOT / "tests" / "faults" / "icg_length.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_icg_length_step_edits_only_the_enable_devices_of_a_copy(build):
    step = fault_step()
    netlist = kit.write_netlist(GATE, build / "netlists")
    before = netlist.read_text().splitlines()
    print(f"editing a copy at {netlist}")
    edited = step.double_length(netlist)
    after = netlist.read_text().splitlines()

    # the devices that ENA gates, and nothing else
    assert edited == ["NM0", "NM15"]
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    print("\n".join(f"{old}  ->  {new}" for old, new in changed))
    assert len(before) == len(after) and len(changed) == 2
    for old, new in changed:
        assert "L=2e-08" in old and new == old.replace("L=2e-08", "L=4e-08")

    # the adapter names the first edited device, and the kit's own netlist is untouched
    with pytest.raises(IrisError, match="device NM0 L=4e-08, kit has 2e-08"):
        kit.compare_devices(GATE, netlist)
    assert all(device.params["l"] == "2e-08" for device in kit.kit_cell(GATE).devices)


def test_icg_length_step_refuses_a_netlist_with_no_enable_device(build):
    step = fault_step()
    netlist = kit.write_netlist("DFFHQNx2_ASAP7_75t_R", build / "netlists")
    with pytest.raises(SystemExit, match="gated by ENA"):
        step.double_length(netlist, cell="DFFHQNx2_ASAP7_75t_R")
