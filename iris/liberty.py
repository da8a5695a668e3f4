"""Per-cell Liberty writer"""

from pathlib import Path

from iris import IrisError, kit, pincap, write_text

GENERATOR = "iris liberty"
HEADER_LAST = "default_operating_conditions"

# Liberty takes these as bare words (L, H, N, T, X), not strings
BARE = {"clear_preset_var1", "clear_preset_var2"}
GROUPS = ("ff", "latch", "statetable")

# Receiver capacitance: C1 up to the delay threshold and C2 over the rest of the swing
RECEIVER_SLEWS_PS = pincap.SLEWS_PS
RECEIVER_TABLES = tuple(f"receiver_capacitance{part}_{edge}" for edge in pincap.EDGES
                        for part in (1, 2))
RECEIVER_VARIABLE = "input_net_transition"


def _format_value(value) -> str:
    if isinstance(value, list):
        return " (" + ", ".join(_plain(item) for item in value) + ")"
    if type(value).__name__ == "EscapedString":
        return f" : {value}"
    return f" : {_plain(value)}"


def _plain(value) -> str:
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def _capacitance(value: float) -> str:
    if not value > 0:
        raise IrisError(f"capacitance {value} fF is not positive")
    return f"{value:.6f}"


def cell_entry(spec: pincap.CellSpec, values: dict, area: float, timings: dict | None = None,
               receivers: dict | None = None, checks: dict | None = None) -> dict:
    inputs = []
    for pin in spec.inputs:
        if pin not in (receivers or {}):
            raise IrisError(f"{spec.name}: no receiver capacitance for pin {pin}")
        receiver = None
        if "unsettled" not in receivers[pin]:
            receiver = receiver_entry(f"{spec.name}/{pin}", receivers[pin])
        if pin not in values:
            raise IrisError(f"{spec.name}: no measured value for pin {pin}")
        rise, fall = values[pin]["rise"], values[pin]["fall"]
        ranges = {}
        for edge in pincap.EDGES:
            least, largest = values[pin][f"{edge}_range"]
            if not least <= largest == values[pin][edge]:
                raise IrisError(f"{spec.name}/{pin}: {edge} range ({least}, {largest}) does not "
                                f"end at the {edge} capacitance {values[pin][edge]}")
            ranges[f"{edge}_range"] = (_capacitance(least), _capacitance(largest))
        inputs.append({"name": pin, "clock": pin in spec.clocks, "rise": _capacitance(rise),
                       "fall": _capacitance(fall), "capacitance": _capacitance(max(rise, fall)),
                       "attributes": _bare_attributes(spec, spec.pin_attributes.get(pin, {})),
                       "receiver": receiver, "timings": (checks or {}).get(pin, []), **ranges})
    outputs = []
    for name, function in spec.outputs.items():
        kind, text = ("function", function) if isinstance(function, str) else _one_function(spec, name, function)
        outputs.append({"name": name, "kind": kind, "function": text,
                        "attributes": _bare_attributes(spec, spec.pin_attributes.get(name, {})),
                        "timings": (timings or {}).get(name, [])})
    if spec.library == "drivers" and spec.group is None:
        return {"name": spec.name, "area": f"{area:g}",
                "attributes": _bare_attributes(spec, spec.attributes), "inputs": inputs,
                "outputs": outputs, "internal": spec.internal, "group": None}
    if spec.group not in GROUPS:
        raise IrisError(f"{spec.name}: storage group '{spec.group}' is not one of {', '.join(GROUPS)}")
    if spec.group == "statetable":
        if len(spec.group_state) != 2 or not spec.table or spec.group_attributes:
            raise IrisError(f"{spec.name}: a statetable needs its input and state names and "
                            f"table rows, and no other attribute")
        state = ", ".join(f'"{names}"' for names in spec.group_state)
        rows = ", \\\n               ".join(spec.table)
        group_attributes = [("table", f'"{rows}"')]
    else:
        state = ",".join(spec.group_state)
        group_attributes = [(key, value if key in BARE else f'"{value}"')
                            for key, value in spec.group_attributes.items()]
    return {"name": spec.name, "area": f"{area:g}", "attributes": _bare_attributes(spec, spec.attributes),
            "inputs": inputs, "outputs": outputs, "internal": spec.internal,
            "group": spec.group, "state": state, "group_attributes": group_attributes}


def _one_function(spec: pincap.CellSpec, name: str, function: dict) -> tuple[str, str]:
    if len(function) != 1 or next(iter(function)) not in ("function", "state_function"):
        raise IrisError(f"{spec.name}/{name}: an output takes one function or state_function, "
                        f"not {function}")
    return next(iter(function.items()))


def _bare_attributes(spec: pincap.CellSpec, attributes: dict) -> list:
    """Liberty's simple attributes that take a bare word (true, latch_posedge_precontrol)."""
    pairs = []
    for key, value in attributes.items():
        if isinstance(value, bool):
            value = "true" if value else "false"
        if not isinstance(value, str) or not value.replace("_", "").isalnum():
            raise IrisError(f"{spec.name}: attribute {key} takes a bare word, not {value!r}")
        pairs.append((key, value))
    return pairs


# Receiver capacitance

def swing_share(threshold: float, edge: str) -> float:
    """Share of the swing, from the starting rail, at which an edge crosses a threshold that
    is given as a share of VDD."""
    return threshold if edge == "rise" else 1 - threshold


def curve_at(curve: list, share: float) -> float:
    """Charge of a curve of twentieths at a share of the swing, linear between its points and
    from zero at the starting rail."""
    if not 0 < share < 1:
        raise IrisError(f"a receiver threshold at {share!r} of the swing lies outside the rails")
    points = [0.0, *curve]
    position = share * len(curve)
    low = min(int(position), len(curve) - 1)
    return points[low] + (position - low) * (points[low + 1] - points[low])


def receiver_pair(curve: list, share: float) -> tuple[float, float]:
    """C1, the charge until the threshold over its span, and C2, the rest of the ramp-window
    charge over the rest of the swing."""
    split = curve_at(curve, share)
    return split / share, (curve[-1] - split) / (1 - share)


def receiver_tables(records: list, thresholds: dict, slews=RECEIVER_SLEWS_PS) -> dict:
    """C1 and C2 of every pin and edge at each slew, all from the state that sets the pin's
    Liberty value at the Liberty slew.

    A pin whose Liberty state is unsettled at one of the slews has no tables. Its entry holds
    those records under "unsettled" instead, and its receiver group is left out.
    """
    largest = pincap.largest_states(records)
    by_key = {(record["pin"], record["edge"], record["state"], record["slew_ps"]): record
              for record in records}
    tables = {}
    for pin, edges in sorted(largest.items()):
        entry = tables.setdefault(pin, {"slews_ps": list(slews)})
        unsettled = []
        for edge in pincap.EDGES:
            state = edges[edge]["state"]
            share = swing_share(thresholds[edge], edge)
            pairs = []
            for slew in slews:
                record = by_key.get((pin, edge, state, slew))
                if record is None:
                    raise IrisError(f"{edges[edge]['cell']}/{pin} {edge} at {edges[edge]['corner']}: "
                                    f"the Liberty state {state} has no record at {slew} ps for "
                                    f"the receiver capacitance")
                if not pincap.settled(record["settle_share"]):
                    unsettled.append(record)
                    continue
                pairs.append(receiver_pair(record["curve_ff"], share))
            entry[f"receiver_capacitance1_{edge}"] = [pair[0] for pair in pairs]
            entry[f"receiver_capacitance2_{edge}"] = [pair[1] for pair in pairs]
            entry[f"{edge}_state"] = state
        if unsettled:
            tables[pin] = {"slews_ps": list(slews), "unsettled": unsettled}
    return tables


def unsettled_points(records: list) -> str:
    """Each edge, state and slew of a pin whose charge has not settled, with its charge at each
    tail and the share still to come."""
    points = []
    for record in records:
        charges = record.get("tail_charges_ff") or [[record["tail_ps"], record["total_ff"]]]
        history = ", ".join(f"{charge:.4f} fF at {tail:g} ps" for tail, charge in charges)
        points.append(f"{record['edge']} {record['state']} at {record['slew_ps']:g} ps "
                      f"({history}, charge still to come {100 * record['settle_share']:.1f} %)")
    return "; ".join(points)


def left_out_line(records: list) -> str:
    first = records[0]
    return (f"{first['cell']}/{first['pin']} at {first['corner']}: receiver capacitance left "
            f"out, because its Liberty state is unsettled on {unsettled_points(records)}")


def receiver_entry(where: str, tables: dict) -> dict:
    slews = tables["slews_ps"]
    written = []
    for name in RECEIVER_TABLES:
        if len(tables[name]) != len(slews):
            raise IrisError(f"{where}: {name} holds {len(tables[name])} values for "
                            f"{len(slews)} slews")
        try:
            row = ", ".join(_capacitance(value) for value in tables[name])
        except IrisError as error:
            raise IrisError(f"{where} {name}: {error}") from error
        written.append({"name": name, "row": row})
    return {"template": f"receiver_template_{len(slews)}", "index_1": _row(slews),
            "tables": written}


def threshold_attributes(header: dict) -> list:
    """The library's receiver split at the kit's delay thresholds, as Liberty writes a split:
    from the starting rail to the final one in percent of VDD."""
    from iris import arcs
    thresholds = arcs.read_thresholds(header).input
    rise, fall = (f"{100 * thresholds[edge]:g}" for edge in pincap.EDGES)
    return [("receiver_capacitance_rise_threshold_pct", f' ("0, {rise}, 100")'),
            ("receiver_capacitance_fall_threshold_pct", f' ("100, {fall}, 0")')]


def _row(values: list) -> str:
    return ", ".join(f"{value:.6g}" for value in values)


def timing_entry(arc, entry: dict, group: dict | None = None) -> dict:
    """One timing group of an arc's tables, in ps over input slew and load; group is one of
    the entry's when groups, or the entry itself."""
    group = entry if group is None else group
    index_1, index_2 = _row(entry["slews_ps"]), _row(entry["loads_ff"])
    template = f"delay_template_{len(entry['slews_ps'])}x{len(entry['loads_ff'])}"
    names = [name for name in kit.ARC_TABLES if name in group["tables"]]
    if not names:
        raise IrisError(f"{arc.name}: no table to write")
    tables = []
    for name in names:
        rows = group["tables"][name]
        if not all(value > 0 for row in rows for value in row):
            raise IrisError(f"{arc.name}: {name} holds a value that is not above 0")
        tables.append({"name": name, "template": template, "index_1": index_1,
                       "index_2": index_2, "rows": [_row(row) for row in rows]})
    return {"related": arc.related, "timing_type": arc.timing_type,
            "timing_sense": arc.timing_sense, "when": group.get("when"), "tables": tables}


CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")


def constraint_entry(constraint, entry: dict, group: dict) -> dict:
    """One timing group of a constraint's tables in ps: constrained pin's slew by related pin's
    slew, or over the pin's slew alone for a pulse width."""
    index_1 = _row(entry["index_1"])
    index_2 = _row(entry["index_2"]) if entry["index_2"] else None
    size = f"{len(entry['index_1'])}x{len(entry['index_2'])}" if index_2 \
        else f"{len(entry['index_1'])}"
    template = ("constraint_template_" if index_2 else "mpw_constraint_template_") + size
    tables = []
    for name in ("rise_constraint", "fall_constraint"):
        if name not in group["tables"]:
            continue
        rows = group["tables"][name]
        tables.append({"name": name, "template": template, "index_1": index_1,
                       "index_2": index_2, "rows": [_row(row) for row in rows]})
    if not tables:
        raise IrisError(f"{constraint.name}: no table to write")
    return {"related": constraint.related, "timing_type": constraint.timing_type,
            "timing_sense": None, "when": group.get("when"), "tables": tables}


def templates_of(cells: list) -> list:
    """A table template for each grid size, with the indexes of its first table."""
    found = {}
    for cell in cells:
        for pin in cell["inputs"]:
            for timing in pin.get("timings", []):
                table = timing["tables"][0]
                two = table["index_2"] is not None
                found.setdefault(table["template"], {
                    "name": table["template"],
                    "variables": list(CONSTRAINT_VARIABLES[:2 if two else 1]),
                    "indexes": [table["index_1"]] + ([table["index_2"]] if two else [])})
        for pin in cell["outputs"]:
            for timing in pin["timings"]:
                table = timing["tables"][0]
                found.setdefault(table["template"], {
                    "name": table["template"],
                    "variables": ["input_net_transition", "total_output_net_capacitance"],
                    "indexes": [table["index_1"], table["index_2"]]})
        for pin in cell["inputs"]:
            receiver = pin["receiver"]
            if receiver is None:
                continue
            found.setdefault(receiver["template"], {"name": receiver["template"],
                                                    "variables": [RECEIVER_VARIABLE],
                                                    "indexes": [receiver["index_1"]]})
    return list(found.values())


def render(library: str, header: dict, cells: list, command: str) -> str:
    attributes, default_conditions = [], None
    for name, value in header["attributes"]:
        if name == HEADER_LAST:
            default_conditions = _plain(value)
            continue
        attributes.append((name, _format_value(value)))
    conditions = [(name, [(key, _plain(value)) for key, value in entries])
                  for name, entries in header["operating_conditions"]]
    attributes += threshold_attributes(header)
    banner = (f"Generated by `{command}` from the project's own ngspice records, "
              f"with the header of the kit's {Path(header['path']).name}. Do not edit.")
    return pincap.TEMPLATES.get_template("cells.lib").render(
        banner=banner, library=library, attributes=attributes, conditions=conditions,
        default_conditions=default_conditions, cells=cells, templates=templates_of(cells))


def write_library(cells: list, corner: str, build: Path, out: Path, command: str,
                  kind: str = "seq", arc_grid: str = "full", records: str | None = None,
                  progress=None) -> Path:
    """Write one corner's library from measured records; nothing is written on any error.

    Progress is given a line for each pin whose receiver group is left out, and for each
    constraint table left out. The constraint tables stand in the library on the full arc grid
    only, since CI measures one point of each.
    """
    from iris import arcs, constraints
    specs = pincap.load_cells()
    every_arc = arcs.load_arcs()
    every_constraint = constraints.load_constraints() if arc_grid == "full" else []
    entries, header = [], None
    for cell in pincap.unique_cells(cells):
        if cell not in specs:
            raise IrisError(f"cell {cell} is not in the project's cell table")
        if specs[cell].library != kind:
            raise IrisError(f"cell {cell} belongs to the {specs[cell].library} library, not to "
                            f"the {kind} library")
        cell_header = kit.cell_header(cell, corner)
        if header is None:
            header = cell_header
        elif cell_header["attributes"] != header["attributes"]:
            raise IrisError(f"{cell}: the kit's header at {corner} differs between flavours")
        pin_records = pincap.read_records(build, corner, cell)
        values = pincap.liberty_values(pin_records)
        receivers = receiver_tables(pin_records, arcs.read_thresholds(cell_header).input)
        for entry in receivers.values():
            if "unsettled" in entry and progress:
                progress(left_out_line(entry["unsettled"]))
        timings = {}
        for arc in every_arc:
            if arc.cell == cell:
                entry = arcs.read_tables(build, corner, arc, records or arc_grid)
                if (records or arc_grid) != arc_grid:
                    entry = arcs.subset(entry, *arcs.ARC_GRIDS[arc_grid](arc, corner))
                for group in entry["groups"]:
                    timings.setdefault(arc.pin, []).append(timing_entry(arc, entry, group))
        checks = {}
        for constraint in every_constraint:
            if constraint.cell != cell:
                continue
            entry = constraints.read_entry(build, corner, constraint)
            for group in entry["groups"]:
                for name, reason in group.get("missing", {}).items():
                    if progress:
                        progress(f"{constraint.name} {name}"
                                 + (f" when {group['when']}" if group["when"] else "")
                                 + f" left out: {reason}")
                if group["tables"]:
                    checks.setdefault(constraint.pin, []).append(
                        constraint_entry(constraint, entry, group))
        entries.append(cell_entry(specs[cell], values, kit.cell_area(cell), timings, receivers,
                                  checks))
    if not entries:
        raise IrisError("no cell to write")
    text = render(f"iris_{kind}_{corner}", header, entries, command)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    return write_text(out, text)
