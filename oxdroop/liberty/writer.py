from collections import Counter
from pathlib import Path

import numpy

from ..config import kit_file

LEF = kit_file("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
PG_VOLTAGES = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPB", "VNB": "VNB"}
DELAYS = ("cell_rise", "cell_fall")
TABLE_EDGES = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
FLOP_ATTRIBUTES = ("clear", "preset", "clear_preset_var1", "clear_preset_var2", "clocked_on", "next_state")

# TEMPLATE VARIABLES
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
TEMPLATE_VARIABLES = {"del": DELAY_VARIABLES, "vio": CONSTRAINT_VARIABLES, "pulse": CONSTRAINT_VARIABLES[:1]}


class LibertyError(Exception):
    pass


def lef_area(cell, lef=LEF):
    inside = False
    for line in Path(lef).read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["MACRO", cell]:
            inside = True
        elif inside and fields[:1] == ["SIZE"]:
            return float(fields[1]) * float(fields[3])
        elif inside and fields[:2] == ["END", cell]:
            break
    raise LibertyError(f"{cell} has no SIZE in {lef}")


def number(value):
    if not numpy.isfinite(value):
        raise LibertyError(f"value {value} cannot be written")
    return f"{value:.10g}"


def row(values):
    return ", ".join(number(value) for value in values)


def table_lines(name, template, index_1, index_2, values, indent, inner=()):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{', f'{pad}    index_1 ("{row(index_1)}");']
    if index_2 is not None:
        lines.append(f'{pad}    index_2 ("{row(index_2)}");')
    values = numpy.atleast_2d(values)
    rows = [f'"{row(values[i])}"' for i in range(values.shape[0])]
    lines.append(f"{pad}    values ({(', ' + chr(92) + chr(10) + pad + '        ').join(rows)});")
    return lines + list(inner) + [f"{pad}}}"]


def grid(kind, index_1, index_2):
    indices = (index_1,) if index_2 is None else (index_1, index_2)
    return kind, tuple(tuple(float(number(value)) for value in index) for index in indices)


def delay_grid(arc, own=0.0):
    return grid("del", arc.index_1, arc.index_2 + own)


def constraint_grid(constraint):
    return grid("pulse" if constraint.index_2 is None else "vio", constraint.index_1, constraint.index_2)


def template_names(models):
    grids = set()
    for model in models:
        for arc in model.arcs:
            own = own_loads(model, arc.output)
            grids.update(delay_grid(arc, own[TABLE_EDGES[table]]) for table in written_tables(arc))
        grids.update(constraint_grid(constraint) for constraint in getattr(model, "constraints", []))

    # Grids of one size are counted in sorted order, so a name follows from the grids alone.
    names, counts = {}, Counter()
    for kind, indices in sorted(grids):
        stem = f"oxdroop_{kind}_{'x'.join(str(len(index)) for index in indices)}"
        counts[stem] += 1
        names[kind, indices] = f"{stem}_{counts[stem]}"
    return names


def header_lines(name, corner, header, templates):
    time_ns = header.time_unit / 1e-9
    lines = [
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        f'    time_unit : "{number(time_ns)}ns";',
        f'    voltage_unit : "{number(header.voltage_unit)}V";',
        f'    leakage_power_unit : "{number(header.leakage_power_unit / 1e-9)}nW";',
        f'    current_unit : "{number(header.current_unit / 1e-3)}mA";',
        '    pulling_resistance_unit : "1kohm";',
        f'    capacitive_load_unit ({number(header.capacitive_load_unit / 1e-12)}, "pf");',
        f'    input_threshold_pct_rise : {number(header.input_threshold_pct_rise)};',
        f'    input_threshold_pct_fall : {number(header.input_threshold_pct_fall)};',
        f'    output_threshold_pct_rise : {number(header.output_threshold_pct_rise)};',
        f'    output_threshold_pct_fall : {number(header.output_threshold_pct_fall)};',
        f'    slew_lower_threshold_pct_rise : {number(header.slew_lower_threshold_pct_rise)};',
        f'    slew_lower_threshold_pct_fall : {number(header.slew_lower_threshold_pct_fall)};',
        f'    slew_upper_threshold_pct_rise : {number(header.slew_upper_threshold_pct_rise)};',
        f'    slew_upper_threshold_pct_fall : {number(header.slew_upper_threshold_pct_fall)};',
        f'    slew_derate_from_library : {number(header.slew_derate_from_library)};',
        f'    nom_process : {number(header.nom_process)};',
        f'    nom_temperature : {number(corner.temp)};',
        f'    nom_voltage : {number(corner.vdd)};',
        f'    default_operating_conditions : "{corner.name}";',
        f'    operating_conditions ("{corner.name}") {{',
        f'        voltage : {number(corner.vdd)};',
        f'        process : {number(header.nom_process)};',
        f'        temperature : {number(corner.temp)};',
        '    }',
    ]
    for rail, value in (("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)):
        lines.append(f'    voltage_map ("{rail}", {number(value)});')
    for (kind, indices), template in sorted(templates.items()):
        lines.append(f'    lu_table_template ("{template}") {{')
        lines += [f'        variable_{position} : "{variable}";'
                  for position, variable in enumerate(TEMPLATE_VARIABLES[kind], 1)]
        lines += [f'        index_{position} ("{row(index)}");' for position, index in enumerate(indices, 1)]
        lines.append("    }")
    return lines


def ecsm_lines(fractions, waveforms, indent, rising):
    pad = " " * indent
    lines = []
    for position, times in enumerate(waveforms):
        if times is None:
            raise LibertyError("an ECSM waveform is missing")
        steps = [later - earlier for earlier, later in zip(times, times[1:])]
        if not all(step > 0 if rising else step < 0 for step in steps):
            raise LibertyError(f"ECSM waveform {position} does not {'rise' if rising else 'fall'} monotonically")
        lines += [f"{pad}ecsm_waveform ({position}) {{",
                  f'{pad}    index_1 ("{row(fractions)}");',
                  f'{pad}    values ("{row(times)}");',
                  f"{pad}}}"]
    return lines


def flop_lines(flop, indent):
    pad = " " * indent
    lines = [f'{pad}ff ("{flop.variables[0]}","{flop.variables[1]}") {{']
    for attribute in FLOP_ATTRIBUTES:
        value = getattr(flop, attribute)
        if value is not None:
            lines.append(f'{pad}    {attribute} : "{value}";')
    return lines + [f"{pad}}}"]


def test_cell_lines(test_cell):
    lines = ["        test_cell () {"] + flop_lines(test_cell.ff, 12)
    for pin_name, pin in test_cell.pins.items():
        lines += [f'            pin ("{pin_name}") {{', f'                direction : "{pin.direction}";']
        if pin.function is not None:
            lines.append(f'                function : "{pin.function}";')
        if pin.signal_type is not None:
            lines.append(f'                signal_type : "{pin.signal_type}";')
        lines.append("            }")
    return lines + ["        }"]


def cell_lines(model, fractions, templates=None):
    templates = templates or template_names([model])
    kit_cell = model.kit_cell
    constraints = getattr(model, "constraints", [])
    lines = [f'    cell ("{kit_cell.name}") {{', f"        area : {number(lef_area(kit_cell.name))};"]
    if kit_cell.ff:
        lines += flop_lines(kit_cell.ff, 8)
    for pg_name in ("VGND", "VNB", "VPB", "VPWR"):
        lines += [f'        pg_pin ("{pg_name}") {{',
                  f'            pg_type : "{PG_TYPES[pg_name]}";',
                  f'            voltage_name : "{PG_VOLTAGES[pg_name]}";',
                  '        }']
    for pin_name, pin in sorted(kit_cell.pins.items()):
        lines += [f'        pin ("{pin_name}") {{', f'            direction : "{pin.direction}";',
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        if pin.clock:
            lines.append('            clock : "true";')
        if pin.direction == "input" or pin.three_state:
            lines += capacitance_lines(kit_cell.name, pin_name, model.capacitance.get(pin_name))
        if pin.direction != "input":
            lines += output_lines(pin_name, pin, [arc for arc in model.arcs if arc.output == pin_name], fractions,
                                  templates, own_loads(model, pin_name))
        for constraint in constraints:
            if constraint.pin == pin_name:
                lines += constraint_lines(constraint, templates)
        lines.append("        }")
    if kit_cell.test_cell:
        lines += test_cell_lines(kit_cell.test_cell)
    lines.append("    }")
    return lines


def written_capacitance(cell, pin_name, capacitance):
    """A pin's rise and fall capacitance in pF, as written."""
    if not capacitance or set(capacitance) != {"rise", "fall"}:
        raise LibertyError(f"{cell} pin {pin_name} has no measured capacitance")
    return float(number(capacitance["rise"] / 1e-12)), float(number(capacitance["fall"] / 1e-12))


def own_loads(model, pin_name):
    """What OpenSTA adds to the external load of an output for each edge: a three-state output's written
    capacitance, as its rise and fall tables are looked up, and nothing on other outputs."""
    if not model.kit_cell.pins[pin_name].three_state:
        return {"rise": 0.0, "fall": 0.0}
    rise, fall = written_capacitance(model.kit_cell.name, pin_name, model.capacitance.get(pin_name))
    return {"rise": rise, "fall": fall}


def written_tables(arc):
    """The indexed tables of an arc; a disable arc's transitions are scalar."""
    return [table for table in arc.table_names if table in DELAYS] + \
        ([f"{edge}_transition" for edge in arc.edges] if arc.has_ecsm else [])


def capacitance_lines(cell, pin_name, capacitance):
    rise, fall = written_capacitance(cell, pin_name, capacitance)
    return [f"            capacitance : {number((rise + fall) / 2)};",
            f"            rise_capacitance : {number(rise)};",
            f"            fall_capacitance : {number(fall)};"]


def output_lines(pin_name, pin, arcs, fractions, templates, own):
    """The timing groups of an output. A table's load index is the external load plus what OpenSTA adds for the
    pin itself (own_loads), so that the lookup finds the run with that external load."""
    lines = [f'            function : "{pin.function}";']
    if pin.three_state:
        lines.append(f'            three_state : "{pin.three_state}";')
    if arcs:
        # OpenSTA checks the net's load with the pin's own capacitance in it, the larger of rise and fall
        largest = min(arc.index_2[-1] for arc in arcs) + max(own.values())
        lines.append(f"            max_capacitance : {number(largest)};")
        lines.append(f"            max_transition : {number(min(arc.index_1[-1] for arc in arcs))};")
    for arc in arcs:
        def indexed(name, values, inner=()):
            load = own[TABLE_EDGES[name]]
            return table_lines(name, templates[delay_grid(arc, load)], arc.index_1, arc.index_2 + load, values, 16,
                               inner)

        lines += ["            timing () {",
                  f'                related_pin : "{arc.related}";',
                  f'                timing_sense : "{arc.sense}";',
                  f'                timing_type : "{arc.timing_type}";']
        for table in DELAYS:
            if table in arc.table_names:
                lines += indexed(table, arc.tables[table])
        for edge in arc.edges:
            name = f"{edge}_transition"
            if not arc.has_ecsm:
                # A disable arc ends in Z, which has no slew, and the kit writes a scalar zero there.
                lines += [f'                {name} ("scalar") {{', '                    values ("0");', "                }"]
                continue
            waveforms = [times for row_times in arc.ecsm[edge] for times in row_times]
            lines += indexed(name, arc.tables[name], ecsm_lines(fractions, waveforms, 20, edge == "rise"))
        lines.append("            }")
    return lines


def constraint_lines(constraint, templates):
    template = templates[constraint_grid(constraint)]
    lines = ["            timing () {",
             f'                related_pin : "{constraint.related}";',
             f'                timing_type : "{constraint.timing_type}";']
    for table in constraint.table_names:
        values = constraint.tables[table]
        if values.shape != constraint.shape:
            raise LibertyError(f"{constraint.name} {table} has shape {values.shape}, "
                               f"its indices give {constraint.shape}")
        lines += table_lines(table, template, constraint.index_1, constraint.index_2, values, 16)
    return lines + ["            }"]


def write_library(path, name, corner, header, models, fractions):
    templates = template_names(models)
    lines = header_lines(name, corner, header, templates)
    for model in sorted(models, key=lambda item: item.cell):
        lines += cell_lines(model, fractions, templates)
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
