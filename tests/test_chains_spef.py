import os
import re
import shutil
import subprocess

import pytest

from iris import chains, kit
from conftest import ROOT

FIXTURES = ROOT / "tests" / "fixtures"
SPEF = FIXTURES / "gcd_6_final.spef"
VERILOG = FIXTURES / "gcd_6_final.v"
SCRIPT = ROOT / "sta" / "report_nets.tcl"

# The libraries that the flow's 6_report step read, in its order
LIBERTY = ("asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz",
           "asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz",
           "asap7sc7p5t_OA_RVT_FF_nldm_211120.lib.gz",
           "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz",
           "asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib")

# Five nets from one resistor to the largest, with their *RES entries in the fixture
NETS = {"_000_": 1, "_009_": 3, "net89": 20, "clknet_2_0__leaf_clk": 32, "net36": 120}

# OpenSTA prints capacitance to six decimals of a femtofarad and keeps Elmore delays in floats
CAP_DIGIT_FF = 1e-6
ELMORE_LIMIT = 1e-6


def test_every_net_of_the_routed_design_is_read_and_every_refusal_names_its_node():
    nets = chains.read(SPEF)
    results = [chains.detect(net) for net in nets]
    written = len(re.findall(r"^\*D_NET ", SPEF.read_text(), re.M))
    counts = chains.summary(SPEF)
    print(f"{SPEF.name}: {written} *D_NET sections, {counts}")
    assert len(nets) == written == counts["nets"] == 431
    assert counts == {"nets": 431, "accepted": 5,
                      "refused": {"T-junction": 67, "coupling capacitor": 315,
                                  "unequal resistors": 44}}
    for net, result in zip(nets, results):
        if isinstance(result, chains.Refusal):
            assert result.node in net.nodes, str(result)
            assert f"node {result.node} " in result.reason, str(result)
    print("\n".join(str(result) for result in results if isinstance(result, chains.Chain)))


def elmore(net, driver):
    """Elmore delay from the driver to every node, coupling capacitors taken as grounded."""
    parent, order, stack = {driver: None}, [], [driver]
    while stack:
        node = stack.pop()
        order.append(node)
        for resistor in net.resistors_at(node):
            following = resistor.other(node)
            if following not in parent:
                parent[following] = (node, resistor)
                stack.append(following)
    downstream = {node: sum(element.value for element in net.held(node)
                            if element.kind == "capacitor") for node in order}
    for node in reversed(order):
        if parent[node]:
            downstream[parent[node][0]] += downstream[node]
    delay = {driver: 0.0}
    for node in order:
        if parent[node]:
            upstream, resistor = parent[node]
            delay[node] = delay[upstream] + resistor.value * downstream[node]
    return delay


def sta_pin(node, net):
    """A SPEF pin node as OpenSTA names the pin: no escapes, and / before the pin."""
    instance, _, pin = node.rpartition(net.delimiter)
    return f"{instance}/{pin}".replace("\\", "") if instance else node.replace("\\", "")


def written_resistors(name):
    text = SPEF.read_text()
    index = {value: key for key, value in re.findall(r"^\*(\d+) (\S+)$", text, re.M)}
    section = re.search(rf"^\*D_NET \*{index[name]} .*?^\*RES\n(.*?)^\*END", text, re.M | re.S)
    return len(section.group(1).splitlines())


def run_sta():
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH, so the SPEF cannot be compared with it")
    platform = kit.get_kit().platform / "lib" / "NLDM"
    libraries = [platform / name for name in LIBERTY]
    missing = [str(path) for path in libraries if not path.is_file()]
    assert not missing, f"flow libraries not found: {', '.join(missing)}"
    environment = dict(os.environ, IRIS_LIBERTY=" ".join(map(str, libraries)),
                       IRIS_VERILOG=str(VERILOG), IRIS_TOP="gcd", IRIS_SPEF=str(SPEF),
                       IRIS_NETS=" ".join(NETS))
    print(f"running OpenSTA on {SPEF.name} with {SCRIPT.relative_to(ROOT)}")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                         capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "report_nets: done" in run.stdout, output[-2000:]
    assert not re.search(r"^(Error|Warning)", output, re.M), output[-2000:]
    return run.stdout


def parse_sta(output):
    reported, current = {}, None
    for line in output.splitlines():
        fields = line.split()
        if line.startswith("Net "):
            current = reported.setdefault(fields[1], {"elmore": {}})
        elif line.startswith(" Wire capacitance:"):
            current["wire_ff"] = [float(value) for value in fields[2].split("-")]
        elif line.startswith(" Number of pins:"):
            current["pins"] = int(fields[3])
        elif line.startswith("elmore "):
            reported[fields[1]]["elmore"][(fields[2], fields[3])] = float(fields[4])
    return reported


def test_five_nets_agree_with_opensta():
    nets = {net.name: net for net in chains.read(SPEF)}
    reported = parse_sta(run_sta())
    assert sorted(reported) == sorted(NETS)
    for name, resistors in NETS.items():
        net, theirs = nets[name], reported[name]

        # capacitance, grounded and coupling, against OpenSTA's wire capacitance
        ours_ff = net.capacitance() * 1e15
        for value in theirs["wire_ff"]:
            assert abs(ours_ff - value) <= 1.5 * CAP_DIGIT_FF + 1e-6 * value, name

        # pins, resistors and the Elmore delay to every load
        pins = [element for element in net.elements if element.kind in ("pin", "port")]
        assert len(pins) == theirs["pins"], name
        assert net.resistor_count() == written_resistors(name) == resistors, name
        drivers = [element.name for element in pins
                   if (element.kind, element.direction) in (("pin", "O"), ("port", "I"))]
        loads = [element.name for element in pins if element.name not in drivers]
        assert len(drivers) == 1 and theirs["elmore"], name
        delays = elmore(net, drivers[0])
        expected = {(sta_pin(drivers[0], net), sta_pin(load, net)): delays[load] for load in loads}
        assert sorted(expected) == sorted(theirs["elmore"]), name
        worst = max(abs(value / theirs["elmore"][pair] - 1) for pair, value in expected.items())
        assert worst <= ELMORE_LIMIT, f"{name}: Elmore delays differ by {worst:.2e}"
        span = "-".join(f"{value:.6f}" for value in theirs["wire_ff"])
        print(f"{name}: C {ours_ff:.6f} fF (OpenSTA {span}), {net.resistor_count()} resistors, "
              f"{len(pins)} pins (OpenSTA {theirs['pins']}), {len(expected)} Elmore delays "
              f"within {worst:.1e} of OpenSTA's")
