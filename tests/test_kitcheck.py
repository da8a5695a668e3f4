import pytest

from iris import IrisError, kit, liberty, pincap
from iris.checks import kitref, pins
from iris.checks.common import seq_cells
from conftest import write_records

FLOP = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DLLx1_ASAP7_75t_R"
GATE = "ICGx3_ASAP7_75t_L"


def library_at(build, tmp_path, corner, factor, name=None):
    """A library of the flop whose every value is the kit's own times factor."""
    reference = kit.kit_pin_capacitance(FLOP, corner)
    values = {pin: (entry["rise"] * factor, entry["fall"] * factor) for pin, entry in reference.items()}
    write_records(build, FLOP, values, corner)
    out = tmp_path / f"{name or corner}.lib"
    liberty.write_library([FLOP], corner, build, out, "test")
    return out


def test_two_corners_with_different_medians(build, tmp_path):
    tt = library_at(build, tmp_path, "tt", 1.10)
    ff = library_at(build, tmp_path, "ff", 0.70)
    for order in ([tt, ff], [ff, tt]):
        median, medians, rows, problems = kitref.run([str(path) for path in order], [FLOP])
        print(f"{[path.stem for path in order]}: {medians}, all {median:.2f} %")
        assert medians["tt"] == pytest.approx(10.0, abs=1e-3) and medians["ff"] == pytest.approx(30.0, abs=1e-3)
        assert median == pytest.approx(20.0, abs=1e-3) and problems == []
        assert len(rows) == 8 and {row["corner"] for row in rows} == {"tt", "ff"}

    # one corner over the limit alone still fails
    median, medians, rows, problems = kitref.run([str(ff)], [FLOP])
    assert medians == {"ff": pytest.approx(30.0, abs=1e-3)} and problems


def test_ranges_are_reported_beside_the_kit(build, tmp_path):
    lib = library_at(build, tmp_path, "tt", 1.0)
    _, _, rows, _ = kitref.run([str(lib)], [FLOP])
    row = next(row for row in rows if row["pin"] == "D" and row["edge"] == "rise")
    print(row)
    assert row["ours_range"][1] == pytest.approx(row["ours_ff"], rel=1e-5)
    assert row["kit_range"][0] < row["kit_range"][1] == pytest.approx(row["kit_ff"])


def test_corner_that_does_not_exist_is_named(build, tmp_path):
    lib = library_at(build, tmp_path, "tt", 1.0)
    lib.write_text(lib.read_text().replace("library (iris_seq_tt)", "library (iris_seq_nokit)"))
    with pytest.raises(IrisError, match="unknown corner 'nokit'"):
        kitref.run([str(lib)])


def test_library_whose_header_is_of_another_corner(build, tmp_path):
    lib = library_at(build, tmp_path, "ff", 1.0)
    lib.write_text(lib.read_text().replace("library (iris_seq_ff)", "library (iris_seq_tt)"))
    with pytest.raises(IrisError, match="names corner tt but holds 0.77 V and 0.0 C"):
        kitref.run([str(lib)])


def test_two_libraries_of_one_corner_fail(build, tmp_path):
    first = library_at(build, tmp_path, "tt", 1.0)
    second = library_at(build, tmp_path, "tt", 1.0, name="again")
    with pytest.raises(IrisError, match="both at tt"):
        kitref.run([str(first), str(second)], [FLOP])


def test_flavour_without_a_shipped_library_fails(tmp_path):
    real = kit.get_kit()
    folder = tmp_path / "platform" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    rvt = real.liberty("R", "tt")
    (folder / rvt.name).symlink_to(rvt)
    partial = kit.Kit("asap7", real.pdk, tmp_path / "platform")
    assert kit.kit_pin_capacitance(FLOP, "tt", partial)
    print("the platform copy holds only the RVT SEQ library at tt")
    for cell in ("DHLx2_ASAP7_75t_L", "DFFHQNx2_ASAP7_75t_R"):
        corner = "tt" if cell.endswith("_L") else "ss"
        with pytest.raises(IrisError, match="kit Liberty .* not found"):
            kit.kit_pin_capacitance(cell, corner, partial)
        with pytest.raises(IrisError, match="kit Liberty .* not found"):
            kit.read_header(corner, kit.flavour_of(cell), partial)


def test_pin_check_refuses_a_library_of_another_corner(build, tmp_path):
    lib = library_at(build, tmp_path, "ff", 1.0)
    assert pins.run(str(lib), "ff", build, fresh=False, cells=[FLOP])[0] == []
    with pytest.raises(IrisError, match=f"library {lib} is of corner ff, not tt"):
        pins.run(str(lib), "tt", build, fresh=False)


def test_three_pin_cell_with_unequal_errors_in_both_orders(build, tmp_path):
    gate = "ICGx3_ASAP7_75t_L"
    reference = kit.kit_pin_capacitance(gate, "tt")
    pins_of = ["CLK", "ENA", "SE"]
    for errors, median_pct, fails in (((4.0, -12.0, 30.0), 12.0, False),
                                      ((30.0, -12.0, 4.0), 12.0, False),
                                      ((4.0, 26.0, -40.0), 26.0, True),
                                      ((-40.0, 26.0, 4.0), 26.0, True),
                                      ((4.0, -24.9, 40.0), 24.9, False)):
        values = {pin: tuple(reference[pin][edge] * (1 + error / 100) for edge in ("rise", "fall"))
                  for pin, error in zip(pins_of, errors)}
        write_records(build, gate, values)
        out = liberty.write_library([gate], "tt", build, tmp_path / "iris_seq_tt.lib", "test")
        median, _, rows, problems = kitref.run([str(out)], [gate])
        print(f"errors {errors}: median {median:.3f} %, {problems}")
        assert median == pytest.approx(median_pct, abs=1e-3)
        assert bool(problems) == fails
        for row in rows:
            assert row["error_pct"] == pytest.approx(errors[pins_of.index(row["pin"])], abs=1e-3)


def without_group(text, *headers):
    """The library text less the group that the last header opens, looked for after the
    headers before it."""
    start = 0
    for header in headers:
        start = text.index(header, start)
    depth, end = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
        end += 1
    return text[:start] + text[end + 1:].lstrip(" ").removeprefix("\n")


def every_cell_at(build, tmp_path, corner):
    """A library of every cell of the cell table at the kit's own values."""
    cells = seq_cells()
    for cell in cells:
        reference = kit.kit_pin_capacitance(cell, corner)
        write_records(build, cell, {pin: (entry["rise"], entry["fall"])
                                    for pin, entry in reference.items()}, corner)
    return liberty.write_library(cells, corner, build, tmp_path / f"iris_seq_{corner}.lib", "test")


def test_library_without_a_cell_fails_both_checks(build, tmp_path):
    lib = every_cell_at(build, tmp_path, "ss")
    assert pins.run(str(lib), "ss", build, fresh=False)[0] == []
    assert kitref.run([str(lib)])[3] == []
    lib.write_text(without_group(lib.read_text(), f"cell ({GATE})"))
    assert f"cell ({GATE})" not in lib.read_text()
    print(f"the whole cell ({GATE}) group taken out of {lib}")
    line = f"library {lib} lacks cell {GATE} (inputs CLK, ENA, SE)"
    problems, _ = pins.run(str(lib), "ss", build, fresh=False)
    print(f"pin check: {problems}")
    assert problems == [line]
    problems = kitref.run([str(lib)])[3]
    print(f"kit check: {problems}")
    assert problems == [line]


def test_library_without_a_pin_fails_the_pin_check(build, tmp_path):
    lib = every_cell_at(build, tmp_path, "tt")
    lib.write_text(without_group(lib.read_text(), f"cell ({LATCH})", "pin (D)"))
    print(f"pin D taken out of {LATCH} in {lib}")
    problems, _ = pins.run(str(lib), "tt", build, fresh=False)
    print(problems)
    assert problems == [f"library {lib} lacks {LATCH}/D, which its records hold",
                        f"{LATCH}/D: no receiver capacitance in the library"]
