"""NLDM Liberty writer for the characterised cells of one corner."""

import re
from pathlib import Path

import numpy as np

REQUIRED = ("cell", "corner", "vdd", "temp", "area", "slews", "loads",
            "inputs", "outputs", "capacitance", "leakage", "arcs")
ARC_KEYS = ("related", "pin", "when", "sense")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SENSES = ("positive_unate", "negative_unate")

# SI to file units
NS = 1e9
PF = 1e12
PW = 1e12

LITERAL = re.compile(r"\s*(!?)\s*([A-Za-z_]\w*)\s*")


def number(value):
    return f"{float(value) + 0.0:.6g}"


def row(values, scale):
    return ", ".join(number(value * scale) for value in values)


def sdf_condition(when):
    """Verilog form of a Liberty product of pins, e.g. B&!C gives B==1'b1 && C==1'b0."""
    terms = []
    for literal in when.split("&"):
        match = LITERAL.fullmatch(literal)
        if not match:
            raise ValueError(f"when {when!r} is not a product of pins")
        terms.append(f"{match[2]}==1'b{0 if match[1] else 1}")
    return " && ".join(terms)


def slowest_index(arcs, edge):
    """Per table entry, the index of the slowest state.

    A tie in delay goes to the larger transition, and a full tie to the first, so the pick does not
    depend on the order of the states.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    if not arcs:
        raise ValueError("no states to pick from")
    delays, transitions = [], []
    for arc in arcs:
        for key, tables in ((f"cell_{edge}", delays), (f"{edge}_transition", transitions)):
            if key not in arc:
                raise ValueError(f"state {arc.get('when', '')!r} has no {key} table")
            tables.append(np.asarray(arc[key], dtype=float))
    if any(table.shape != delays[0].shape for table in delays + transitions):
        raise ValueError("the states' tables differ in shape")
    if not all(np.all(np.isfinite(table)) for table in delays + transitions):
        raise ValueError("a state's table holds a value that is not a number")

    picked = np.zeros(delays[0].shape, dtype=int)
    delay, transition = delays[0], transitions[0]
    for index, (other_delay, other_transition) in enumerate(zip(delays[1:], transitions[1:]), 1):
        take = (other_delay > delay) | ((other_delay == delay) & (other_transition > transition))
        picked = np.where(take, index, picked)
        delay = np.where(take, other_delay, delay)
        transition = np.where(take, other_transition, transition)
    return picked


def slowest_state(arcs, edge):
    """Delay of the slowest state per table entry and the transition of that same state."""
    picked = slowest_index(arcs, edge)
    delays = np.array([arc[f"cell_{edge}"] for arc in arcs], dtype=float)
    transitions = np.array([arc[f"{edge}_transition"] for arc in arcs], dtype=float)
    return (np.take_along_axis(delays, picked[None], 0)[0], np.take_along_axis(transitions, picked[None], 0)[0])


def default_arc(states):
    """The arc without a when: the slowest state per entry and edge, non_unate when the senses differ."""
    senses = {state["sense"] for state in states}
    arc = {"related": states[0]["related"], "pin": states[0]["pin"], "when": "",
           "sense": senses.pop() if len(senses) == 1 else "non_unate"}
    for edge in ("rise", "fall"):
        arc[f"cell_{edge}"], arc[f"{edge}_transition"] = slowest_state(states, edge)
    return arc


def _floats(value):
    try:
        return np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        return None


def _finite(value, least=None):
    values = _floats(value)
    if values is None or not np.all(np.isfinite(values)):
        return False
    return least is None or bool(np.all(values >= least))


def _validate(characterisation, position):
    cell = characterisation.get("cell", f"characterisation {position}")

    def fail(message):
        raise ValueError(f"{cell}: {message}")

    for key in REQUIRED:
        if key not in characterisation:
            fail(f"missing key {key}")

    # grid
    for key in ("slews", "loads"):
        index = _floats(characterisation[key])
        if index is None or index.ndim != 1 or len(index) < 2:
            fail(f"{key} must be a list of at least two numbers")
        if not _finite(index, 0):
            fail(f"{key} holds a NaN, infinite or negative value")
        if np.any(np.diff(index) <= 0):
            fail(f"{key} is not strictly increasing")
    shape = (len(characterisation["slews"]), len(characterisation["loads"]))

    # corner and cell
    for key in ("vdd", "temp", "area"):
        if not _finite(characterisation[key]) or _floats(characterisation[key]).ndim != 0:
            fail(f"{key} is not a finite number")

    # pins
    inputs, outputs = characterisation["inputs"], characterisation["outputs"]
    for pin in inputs:
        capacitance = characterisation["capacitance"].get(pin, {})
        if not all(_finite(capacitance.get(edge), 0) for edge in ("rise", "fall")):
            fail(f"input {pin} lacks a finite, non-negative rise and fall capacitance")
    for pin, output in outputs.items():
        if "function" not in output:
            fail(f"output {pin} has no function")
        if not _finite(output.get("max_capacitance"), 0):
            fail(f"output {pin} lacks a finite, non-negative max_capacitance")

    # leakage
    if not characterisation["leakage"]:
        fail("no leakage states")
    for state in characterisation["leakage"]:
        if not state.get("when") or not _finite(state.get("power"), 0):
            fail(f"leakage state {state.get('when')!r} lacks a when or a finite, non-negative power")

    # arcs
    groups = {}
    for arc in characterisation["arcs"]:
        label = f"arc {arc.get('related')}->{arc.get('pin')} when {arc.get('when')!r}"
        for key in ARC_KEYS + TABLES:
            if key not in arc:
                fail(f"{label} misses {key}")
        if arc["related"] not in inputs or arc["pin"] not in outputs:
            fail(f"{label} names a pin the cell does not have")
        if arc["sense"] not in SENSES:
            fail(f"{label} has sense {arc['sense']!r}")
        if arc["when"]:
            try:
                sdf_condition(arc["when"])
            except ValueError as error:
                fail(f"{label}: {error}")
            side = {LITERAL.fullmatch(literal)[2] for literal in arc["when"].split("&")}
            if not side <= set(inputs) - {arc["related"]}:
                fail(f"{label} conditions on a pin that is not a side input")
        for table in TABLES:
            values = _floats(arc[table])
            if values is None or values.shape != shape:
                fail(f"{label}: {table} is not a {shape[0]}x{shape[1]} table")
            if not _finite(values):
                fail(f"{label}: {table} holds a NaN or infinite value")
            # a slow input into a light load can move the output before its own midpoint,
            # so only the transitions must be positive
            if table.endswith("transition") and np.any(values <= 0):
                fail(f"{label}: {table} holds a value that is not positive")
        group = groups.setdefault((arc["related"], arc["pin"]), [])
        if arc["when"] in [state["when"] for state in group]:
            fail(f"{label} appears twice")
        group.append(arc)
    for (related, pin), group in groups.items():
        if len(group) > 1 and not all(state["when"] for state in group):
            fail(f"arc {related}->{pin} mixes a state without when with others")


def _table(name, template, slews, loads, values):
    rows = ", \\\n                  ".join(f'"{row(line, NS)}"' for line in values)
    return [
        f"        {name} ({template}) {{",
        f'          index_1 ("{row(slews, NS)}");',
        f'          index_2 ("{row(loads, PF)}");',
        f"          values ({rows});",
        "        }",
    ]


def _timing(arc, template, slews, loads):
    lines = ["      timing () {", f'        related_pin : "{arc["related"]}";']
    if arc["when"]:
        lines += [f'        when : "{arc["when"]}";', f'        sdf_cond : "{sdf_condition(arc["when"])}";']
    lines += [f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
    for name in TABLES:
        lines += _table(name, template, slews, loads, arc[name])
    return lines + ["      }"]


def _cell(characterisation):
    cell = characterisation["cell"]
    template = f"delay_template_{cell}"
    slews, loads = characterisation["slews"], characterisation["loads"]
    leakage = characterisation["leakage"]

    lines = [
        f"  cell ({cell}) {{",
        f"    area : {number(characterisation['area'])};",
        f"    cell_leakage_power : {number(np.mean([state['power'] for state in leakage]) * PW)};",
    ]
    for state in leakage:
        lines += ["    leakage_power () {", f'      when : "{state["when"]}";',
                  f"      value : {number(state['power'] * PW)};", "    }"]

    # inputs
    for pin in characterisation["inputs"]:
        capacitance = characterisation["capacitance"][pin]
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2 * PF)};",
            f"      rise_capacitance : {number(capacitance['rise'] * PF)};",
            f"      fall_capacitance : {number(capacitance['fall'] * PF)};",
            f"      max_transition : {number(slews[-1] * NS)};",
            "    }",
        ]

    # outputs and their arcs
    for pin, output in characterisation["outputs"].items():
        lines += [
            f"    pin ({pin}) {{",
            "      direction : output;",
            f'      function : "{output["function"]}";',
            f"      max_capacitance : {number(output['max_capacitance'] * PF)};",
            f"      min_capacitance : {number(loads[0] * PF)};",
        ]
        for related in characterisation["inputs"]:
            states = [arc for arc in characterisation["arcs"] if arc["pin"] == pin and arc["related"] == related]
            if not states:
                continue
            for arc in states:
                if arc["when"]:
                    lines += _timing(arc, template, slews, loads)
            lines += _timing(default_arc(states), template, slews, loads)
        lines.append("    }")
    return lines + ["  }"]


def index_reach(characterisations):
    """The slowest output transition of a library against the lowest top of its slew indexes.

    Every output drives some input of the library, so no transition may run past an input's index
    (and its max_transition). Returns (transition, where, top, cell) of the slowest transition and
    the lowest top.
    """
    slowest, where, top, lowest = None, None, None, None
    for characterisation in characterisations:
        cell = characterisation["cell"]
        if top is None or characterisation["slews"][-1] < top:
            top, lowest = characterisation["slews"][-1], cell
        for arc in characterisation["arcs"]:
            for edge in ("rise", "fall"):
                found = float(np.max(arc[f"{edge}_transition"]))
                if slowest is None or found > slowest:
                    state = f" when {arc['when']}" if arc["when"] else ""
                    slowest, where = found, f"{cell} {arc['related']}->{arc['pin']}{state} {edge}"
    if slowest is None:
        raise ValueError("no transitions to compare with the slew index")
    return slowest, where, top, lowest


def check(characterisation):
    """Refuse a characterisation that the library cannot take, as write_library would."""
    if not isinstance(characterisation, dict):
        raise ValueError("not a JSON object")
    try:
        _validate(characterisation, 0)
    except (KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{characterisation.get('cell')}: garbled ({error!r})") from error


def write_library(characterisations, path, library_name, source=None):
    """Write the characterisations of one corner as an NLDM Liberty library.

    source, the hash of the method's sources, goes into the header comment.
    """
    text = library_text(characterisations, library_name, source)
    Path(path).write_text(text, encoding="ascii")


def library_text(characterisations, library_name, source=None):
    """The library's text, refusing any characterisation before a line is formed."""
    if not characterisations:
        raise ValueError("no characterisations to write")
    for position, characterisation in enumerate(characterisations):
        _validate(characterisation, position)
    first = characterisations[0]
    corner, vdd, temp = first["corner"], float(first["vdd"]), float(first["temp"])
    seen = set()
    for characterisation in characterisations:
        cell = characterisation["cell"]
        if (characterisation["corner"], float(characterisation["vdd"]), float(characterisation["temp"])) != (corner, vdd, temp):
            raise ValueError(f"{cell}: corner {characterisation['corner']} differs from {first['cell']}'s {corner}")
        if cell in seen:
            raise ValueError(f"{cell}: characterised twice")
        seen.add(cell)
    slowest, where, top, lowest = index_reach(characterisations)
    if slowest > top:
        raise ValueError(f"{where} takes {slowest * 1e12:.1f} ps, past the slew index top of {lowest} "
                         f"({top * 1e12:.1f} ps)")

    lines = [
        f"/* Generated by Efidel (efidel liberty) from corner {corner}"
        + (f", source hash {source}" if source else "") + " */",
        f"library ({library_name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        "  capacitive_load_unit (1, pf);",
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        "  nom_process : 1;",
        f"  nom_voltage : {number(vdd)};",
        f"  nom_temperature : {number(temp)};",
        f"  operating_conditions ({corner}) {{",
        "    process : 1;",
        f"    voltage : {number(vdd)};",
        f"    temperature : {number(temp)};",
        "  }",
        f"  default_operating_conditions : {corner};",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
    ]

    # one grid per cell
    for characterisation in characterisations:
        lines += [
            f"  lu_table_template (delay_template_{characterisation['cell']}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{row(characterisation["slews"], NS)}");',
            f'    index_2 ("{row(characterisation["loads"], PF)}");',
            "  }",
        ]

    for characterisation in characterisations:
        lines += _cell(characterisation)
    lines.append("}")
    text = "\n".join(lines) + "\n"
    # a character the file cannot hold fails here, before the file is opened
    text.encode("ascii")
    return text
