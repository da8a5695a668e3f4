import gzip
import shutil

import pytest

from iris import IrisError, chains, cli
from conftest import CASES

CHAINS = CASES / "chains"

# Hashes and comparisons of node names allowed a node. A linear walk takes a few dozen, and a
# walk that finds each node in a list takes half the path, 50,000 at 100,000 segments.
BUILD_PER_NODE = 100
JUDGE_PER_NODE = 50


def only(name):
    results = chains.check(CHAINS / name)
    print(f"{name}: " + "; ".join(str(result) for result in results))
    assert len(results) == 1
    return results[0]


def assert_chain(result, n, r, c, head, end, sink):
    assert isinstance(result, chains.Chain), str(result)
    assert (result.n, result.head, result.end, result.sink) == (n, head, end, sink)
    assert result.r == pytest.approx(r, rel=1e-12)
    assert result.c == pytest.approx(c, rel=1e-12)


def test_clean_ladder_of_24_segments_into_a_gate():
    result = only("clean_ladder.sp")
    assert_chain(result, 24, 100.0, 1e-15, "route_clk_0", "route_clk_24", "the gate of MN5")
    assert result.name == "route_clk"
    assert result.c_head == pytest.approx(1e-15) and result.c_end == pytest.approx(1e-15)


def test_ladder_tapped_by_a_gate_at_mid_length_is_refused_by_name():
    result = only("tapped_ladder.sp")
    assert str(result) == "route_clk refused: node route_clk_12 also holds the gate of N5"
    assert (result.kind, result.node) == ("side branch", "route_clk_12")


def test_unequal_resistors_name_both_values_and_both_resistors():
    result = only("unequal_resistors.sp")
    assert str(result) == ("route_clk refused: node route_clk_12 holds R13 of 120 ohm, unequal to "
                           "R1 of 100 ohm")
    assert result.kind == "unequal resistors"


def test_unequal_capacitors_name_both_values_and_both_capacitors():
    result = only("unequal_capacitors.sp")
    assert str(result) == ("route_clk refused: node route_clk_4 holds C4 of 1.2 fF, unequal to "
                           "C1 of 1 fF")
    assert result.kind == "unequal capacitors"


def test_coupling_capacitor_on_an_interior_node():
    result = only("coupled_node.sp")
    assert str(result) == ("route_clk refused: node route_clk_3 also holds the coupling "
                           "capacitor Cc3")
    assert result.kind == "coupling capacitor"


def test_t_junction_names_the_third_resistor():
    result = only("t_junction.sp")
    assert str(result) == "route_clk refused: node route_clk_4 also holds a third resistor R9"
    assert result.kind == "T-junction"


def test_single_segment_takes_its_end_capacitor_as_c():
    result = only("single_segment.sp")
    assert_chain(result, 1, 250.0, 2e-15, "wire_0", "wire_1", "the gate of MN1")
    assert result.c_head is None


def test_chain_whose_end_holds_the_sink_pin_of_a_subckt():
    result = only("sink_pin.sp")
    assert_chain(result, 6, 80.0, 0.5e-15, "route_ck_0", "route_ck_6", "pin CLK of XFF1")
    assert result.name == "route_ck"


def test_clean_ladder_as_spef():
    result = only("clean_ladder.spef")
    assert_chain(result, 24, 100.0, 1e-15, "u_drv:Y", "u_sink:A", "pin A of u_sink")
    assert result.name == "route_clk"
    assert result.c_head == pytest.approx(0.5e-15) and result.c_end == pytest.approx(0.5e-15)


def test_gzipped_spef_reads_as_the_plain_file(tmp_path):
    packed = tmp_path / "clean_ladder.spef.gz"
    with open(CHAINS / "clean_ladder.spef", "rb") as plain, gzip.open(packed, "wb") as stream:
        shutil.copyfileobj(plain, stream)
    results = chains.check(packed)
    print(f"{packed.name}: {results[0]}")
    assert [str(result) for result in results] == [str(only("clean_ladder.spef"))]


def test_node_in_two_spellings_of_case_is_one_node():
    result = only("case_spelling.sp")
    assert_chain(result, 4, 100.0, 1e-15, "route_clk_0", "route_clk_4", "the gate of MN5")


def test_include_is_followed_relative_to_the_file():
    result = only("include_followed.sp")
    assert_chain(result, 1, 250.0, 2e-15, "wire_0", "wire_1", "the gate of MN1")


def test_include_that_cannot_be_followed_names_the_file():
    path = CHAINS / "include_missing.sp"
    with pytest.raises(IrisError) as error:
        chains.check(path)
    print(f"{path.name}: {error.value}")
    assert str(error.value) == (f"{path}:2: cannot follow .include models_not_here.sp, netlist "
                                f"{CHAINS / 'models_not_here.sp'} not found")


def test_spef_cut_short_inside_a_net_names_the_net_and_the_file():
    path = CHAINS / "cut_short.spef"
    with pytest.raises(IrisError) as error:
        chains.check(path)
    print(f"{path.name}: {error.value}")
    assert str(error.value) == f"{path}: net route_clk has no *END, the file ends inside it"


def test_spef_net_that_cannot_be_parsed_names_the_net_and_the_line():
    path = CHAINS / "garbled_net.spef"
    with pytest.raises(IrisError) as error:
        chains.check(path)
    print(f"{path.name}: {error.value}")
    assert str(error.value) == (f"{path}:37: net route_clk: cannot read '3 *1:2 *1:3 one' "
                                f"('one' is not a value)")


def test_spice_line_that_cannot_be_parsed_names_the_file_and_the_line():
    path = CHAINS / "garbled_value.sp"
    with pytest.raises(IrisError) as error:
        chains.check(path)
    print(f"{path.name}: {error.value}")
    assert str(error.value) == (f"{path}:5: cannot read 'R2 wire_1 wire_2 {{rwire}}': '{{rwire}}' "
                                f"is not a number")


def test_resistor_of_zero_ohms_is_refused_as_a_short():
    result = only("zero_ohm.sp")
    assert str(result) == ("route_zero refused: node route_zero_2 holds R3 of 0 ohm, a short that "
                           "no ladder can take")
    assert result.kind == "zero resistor"


@pytest.mark.parametrize("name", ["two_chains_accepted_first.sp", "two_chains_refused_first.sp"])
def test_two_chains_in_one_file_one_accepted_and_one_refused(name):
    results = {result.name: result for result in chains.check(CHAINS / name)}
    print(f"{name}: " + "; ".join(str(result) for result in results.values()))
    assert sorted(results) == ["route_a", "route_b"]
    assert_chain(results["route_a"], 3, 100.0, 1e-15, "route_a_0", "route_a_3", "the gate of MNA")
    assert str(results["route_b"]) == "route_b refused: node route_b_2 also holds the gate of MNT"
    assert list(results) == (["route_a", "route_b"] if "accepted_first" in name
                             else ["route_b", "route_a"])


@pytest.mark.parametrize("text, value", [("100", 100.0), ("0.1k", 100.0), ("100ohm", 100.0),
                                         ("1e2", 100.0), ("1f", 1e-15), ("0.001p", 1e-15),
                                         ("1fF", 1e-15), ("2.5meg", 2.5e6), ("3MEG", 3e6),
                                         ("4m", 4e-3), ("5u", 5e-6), ("6n", 6e-9), ("7g", 7e9),
                                         ("8t", 8e12), (".5", 0.5), ("-1.5e-3k", -1.5)])
def test_spice_suffixes(text, value):
    print(f"{text} reads as {chains.spice_value(text)!r}")
    assert chains.spice_value(text) == pytest.approx(value, rel=1e-12)


def test_command_prints_a_line_a_net_and_returns_zero(capsys):
    assert chains.command(CHAINS / "two_chains_accepted_first.sp", None) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["route_a accepted: n 3, R 100 ohm, C 1 fF, head route_a_0, end route_a_3, "
                     "sink the gate of MNA",
                     "route_b refused: node route_b_2 also holds the gate of MNT"]
    assert chains.command(CHAINS / "two_chains_accepted_first.sp", ["ROUTE_B"]) == 0
    assert capsys.readouterr().out.splitlines() == lines[1:]
    print("\n".join(lines))


def test_command_fails_on_a_missing_file_or_net():
    with pytest.raises(IrisError, match="netlist .*nowhere.sp not found"):
        chains.command(CHAINS / "nowhere.sp", None)
    with pytest.raises(IrisError, match="two_chains_accepted_first.sp: no net route_c"):
        chains.command(CHAINS / "two_chains_accepted_first.sp", ["route_c"])
    print("a missing file and a missing net both fail")


def test_summary_counts_nets_by_outcome():
    counts = chains.summary(CHAINS / "two_chains_refused_first.sp")
    print(f"summary: {counts}")
    assert counts == {"nets": 2, "accepted": 1, "refused": {"side branch": 1}}


def stopped(capsys, *arguments):
    status = cli.main(["chains", *map(str, arguments)])
    captured = capsys.readouterr()
    print(f"iris chains {' '.join(map(str, arguments))}: exit {status}, {captured.err.strip()}")
    assert captured.out == ""
    return status, captured.err.strip()


@pytest.mark.parametrize("name, node, capacitor, value, kind", [
    ("zero_capacitors.sp", "route_clk_1", "C1", "0 fF", "zero capacitor"),
    ("negative_capacitors.sp", "route_clk_1", "C1", "-1 fF", "negative capacitor"),
    ("head_capacitor_zero.sp", "route_clk_0", "C0", "0 fF", "zero capacitor"),
    ("negative_capacitor.spef", "route_clk:2", "C3", "-1 fF", "negative capacitor")])
def test_capacitor_of_zero_or_below_is_refused_by_name(name, node, capacitor, value, kind):
    result = only(name)
    assert str(result) == (f"route_clk refused: node {node} holds {capacitor} of {value}, a "
                           f"capacitor of zero or below that no ladder can take")
    assert (result.kind, result.node) == (kind, node)


def test_capacitors_just_above_zero_are_a_chain():
    result = only("tiny_capacitors.sp")
    assert_chain(result, 4, 100.0, 1e-30, "route_clk_0", "route_clk_4", "the gate of MN5")


@pytest.mark.parametrize("name, line, element, multiplier", [
    ("multiplier_zero.sp", 6, "R2 route_clk_1 route_clk_2 100 m=0", "m=0 of R2"),
    ("multiplier_negative.sp", 6, "R2 route_clk_1 route_clk_2 100 m=-1", "m=-1 of R2"),
    ("capacitor_multiplier_zero.sp", 7, "C2 route_clk_2 0 1f m=0", "m=0 of C2")])
def test_multiplier_of_zero_or_below_stops_naming_the_element_and_line(capsys, name, line,
                                                                       element, multiplier):
    path = CHAINS / name
    assert stopped(capsys, path) == (2, f"iris: {path}:{line}: cannot read '{element}': the "
                                        f"multiplier {multiplier} is not above zero")


def test_small_multiplier_divides_the_resistor():
    result = only("multiplier_small.sp")
    assert_chain(result, 4, 100.0, 1e-15, "route_clk_0", "route_clk_4", "the gate of MN5")


def test_resistor_that_is_not_finite_stops_naming_the_value(capsys):
    path = CHAINS / "infinite_resistor.sp"
    assert stopped(capsys, path) == (2, f"iris: {path}:8: cannot read 'R3 route_clk_2 "
                                        f"route_clk_3 1e999': '1e999' is not a finite number")


@pytest.mark.parametrize("text", ["1e999", "-1e999", "1e308k"])
def test_spice_value_that_is_not_finite_is_named(text):
    with pytest.raises(ValueError) as error:
        chains.spice_value(text)
    print(f"{text}: {error.value}")
    assert str(error.value) == f"'{text}' is not a finite number"
    assert chains.spice_value("1e308") == 1e308


def test_resistor_that_overflows_with_its_multiplier_is_named():
    with pytest.raises(ValueError) as error:
        chains._spice_element("R1 a b 1e300 m=1e-300".split(), {})
    print(f"R1 a b 1e300 m=1e-300: {error.value}")
    assert str(error.value) == "the value of R1 is not finite once m=1e-300 is taken"


def test_spef_capacitor_that_is_not_finite_stops_naming_the_line(capsys):
    path = CHAINS / "infinite_capacitor.spef"
    assert stopped(capsys, path) == (2, f"iris: {path}:24: net route_clk: cannot read "
                                        f"'3 route_clk:2 1e999' ('1e999' is not a finite value)")


def test_spef_value_that_overflows_in_its_unit_is_named():
    assert chains._spef_value("1e308", 1.0) == 1e308
    with pytest.raises(ValueError, match="'1e308' is not a finite value"):
        chains._spef_value("1e308", 1e3)
    print("1e308 reads in ohms and overflows in kilohms")


@pytest.mark.parametrize("name, line, unit", [
    ("c_unit_zero.spef", 13, "*C_UNIT 0 FF"), ("c_unit_negative.spef", 13, "*C_UNIT -1 FF"),
    ("r_unit_zero.spef", 14, "*R_UNIT 0 KOHM"), ("r_unit_negative.spef", 14, "*R_UNIT -1 KOHM")])
def test_spef_unit_of_zero_or_below_stops_naming_the_line(capsys, name, line, unit):
    path = CHAINS / name
    assert stopped(capsys, path) == (2, f"iris: {path}:{line}: the unit '{unit}' is not a finite "
                                        f"number above zero")


@pytest.mark.parametrize("fields", [["*T_UNIT", "1e999", "PS"], ["*T_UNIT", "-0", "PS"]])
def test_spef_unit_that_is_not_finite_or_is_zero_is_named(fields):
    with pytest.raises(IrisError) as error:
        chains._unit(fields, chains.SPEF_T_UNITS, "route.spef:11")
    print(f"{' '.join(fields)}: {error.value}")
    assert str(error.value) == (f"route.spef:11: the unit '{' '.join(fields)}' is not a finite "
                                f"number above zero")
    assert chains._unit(["*T_UNIT", "1e-3", "PS"], chains.SPEF_T_UNITS, "") == pytest.approx(1e-15)


@pytest.mark.parametrize("name", ["empty.sp", "empty.spef", "header_only.spef"])
def test_file_that_holds_no_net_stops(capsys, name):
    path = CHAINS / name
    assert stopped(capsys, path) == (2, f"iris: {path} holds no net")
    with pytest.raises(IrisError, match="holds no net"):
        chains.summary(path)


def test_second_capacitance_unit_between_nets_stops_naming_both_lines(capsys):
    path = CHAINS / "second_c_unit.spef"
    assert stopped(capsys, path) == (2, f"iris: {path}:34: a second *C_UNIT, after the one at "
                                        f"line 13")


def test_unit_first_given_after_a_net_stops_naming_both_lines(capsys):
    path = CHAINS / "setting_after_net.spef"
    assert stopped(capsys, path) == (2, f"iris: {path}:33: *L_UNIT comes after the first net, at "
                                        f"line 16")


def test_name_map_index_given_twice_stops_naming_both_lines(capsys):
    path = CHAINS / "name_mapped_twice.spef"
    assert stopped(capsys, path) == (2, f"iris: {path}:20: *1 is mapped a second time, first to "
                                        f"route_clk at line 18")


@pytest.mark.parametrize("nets", [[], ["clk"]])
def test_two_nets_of_one_name_stop_naming_both_lines(capsys, nets):
    path = CHAINS / "same_net_twice.spef"
    arguments = [path, "--net", *nets] if nets else [path]
    assert stopped(capsys, *arguments) == (2, f"iris: {path}:34: net clk is given a second time, "
                                              f"first at line 17")


@pytest.mark.parametrize("name, r", [("bus[0]", 100.0), ("bus\\[0\\]", 200.0),
                                     ("bus\\[1\\]", 300.0)])
def test_spef_name_written_exactly_is_taken_before_one_without_escapes(name, r):
    result, = chains.check(CHAINS / "escaped_names.spef", [name])
    print(f"--net {name}: {result}")
    assert result.name == name and result.r == pytest.approx(r)


def test_spef_name_that_two_nets_give_without_escapes_stops_naming_both(capsys):
    path = CHAINS / "escaped_names.spef"
    assert stopped(capsys, path, "--net", "bus[1]") == (
        2, f"iris: {path}: --net bus[1] matches bus\\[1\\] at line 39 and bus[1\\] at line 50")


@pytest.mark.parametrize("asked", ["clk", "CLK"])
def test_spice_run_named_like_the_head_of_another_run_takes_its_own_head(asked):
    results = chains.check(CHAINS / "name_clash.sp")
    print("name_clash.sp: " + "; ".join(str(result) for result in results))
    assert [result.name for result in results] == ["clk_0", "clk"]
    result, = chains.check(CHAINS / "name_clash.sp", [asked])
    assert_chain(result, 1, 300.0, 2e-15, "clk", "wire", "the gate of MN2")


def test_spice_runs_whose_prefixes_differ_only_in_case_are_named_by_their_heads():
    results = chains.check(CHAINS / "prefix_case_clash.sp")
    print("prefix_case_clash.sp: " + "; ".join(str(result) for result in results))
    assert [result.name for result in results] == ["Route_0", "route_5"]
    for asked, r in (("route_0", 100.0), ("ROUTE_5", 200.0)):
        result, = chains.check(CHAINS / "prefix_case_clash.sp", [asked])
        assert result.r == pytest.approx(r)
    with pytest.raises(IrisError, match="no net ROUTE among its 2 nets"):
        chains.check(CHAINS / "prefix_case_clash.sp", ["ROUTE"])


class OverBudget(Exception):
    pass


class Tally:
    def __init__(self):
        self.count, self.budget = 0, None

    def tick(self):
        self.count += 1
        if self.budget is not None and self.count > self.budget:
            raise OverBudget(f"{self.count} hashes and comparisons, over the budget of "
                             f"{self.budget}")


def counted_ladders(nets, segments, tally):
    """Ladders from a source into a gate, with node names that tally each hash and comparison."""

    class Node(str):
        def __eq__(self, other):
            tally.tick()
            return str.__eq__(self, other)

        def __hash__(self):
            tally.tick()
            return str.__hash__(self)

    elements, spelled = [], {}
    for net in range(nets):
        nodes = [Node(f"wire{net}_{index}") for index in range(segments + 1)]
        spelled.update((node, str(node)) for node in nodes)
        elements.append(chains.Element(f"V{net}", "voltage source", (nodes[0], "0")))
        for index, node in enumerate(nodes):
            if index:
                elements.append(chains.Element(f"R{net}_{index}", "resistor",
                                               (nodes[index - 1], node), 100.0))
            elements.append(chains.Element(f"C{net}_{index}", "capacitor", (node, "0"), 1e-15))
        elements.append(chains.Element(f"MN{net}", "transistor",
                                       ("out", nodes[-1], "vss", "vss"), None,
                                       chains.TERMINALS["m"]))
    return elements, spelled


@pytest.mark.parametrize("nets, segments", [(1, 100_000), (10_000, 1)])
def test_nets_are_built_and_judged_in_lookups_linear_in_their_nodes(nets, segments):
    tally = Tally()
    elements, spelled = counted_ladders(nets, segments, tally)
    nodes = nets * (segments + 1)

    # build the nets
    tally.count, tally.budget = 0, BUILD_PER_NODE * nodes
    found = chains._spice_nets(elements, spelled)
    built = tally.count
    print(f"{nets} nets of {segments} segments: built in {built} hashes and comparisons, "
          f"{built / nodes:.1f} a node")
    assert len(found) == nets

    # judge every net
    tally.count, tally.budget = 0, JUDGE_PER_NODE * nodes
    results = [chains.detect(net) for net in found]
    print(f"{nets} nets of {segments} segments: judged in {tally.count} hashes and comparisons, "
          f"{tally.count / nodes:.1f} a node")
    assert all(isinstance(result, chains.Chain) and result.n == segments for result in results)
    assert results[-1].end == f"wire{nets - 1}_{segments}"
