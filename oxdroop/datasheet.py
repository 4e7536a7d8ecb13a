from .arcs import DISABLE
from .gate import describe, worst


def arc_label(arc):
    kind = "" if arc.timing_type == "combinational" else f", {arc.timing_type}"
    return f"{arc.related} to {arc.output} ({arc.sense}{kind})"


def table_entry(arc, name, i, j):
    if name in arc.tables:
        return f"{arc.tables[name][i, j]:.4f}"
    return "0 (scalar)" if arc.timing_type == DISABLE else "none"


def constraint_lines(model):
    """Each constraint at the first, middle and last point of its grid, with the state that set it."""
    if not model.constraints:
        return []
    lines = ["", "## Constraints", "",
             "Each value in ns is the most restrictive over the side states. A pulse width marked as on the floor "
             "is the shortest pulse whose ramps meet, at which the cell still works.", "",
             "| constraint | edge | related slew (ns) | constrained slew (ns) | value | state |", "|---|---|---|---|---|---|"]
    for constraint in model.constraints:
        last = tuple(size - 1 for size in constraint.shape)
        middle = tuple(size // 2 for size in constraint.shape)
        for point in sorted({(0,) * len(constraint.shape), middle, last}):
            for edge in constraint.edges:
                value = constraint.tables[f"{edge}_constraint"][point]
                state = constraint.states[edge][int(constraint.slowest[edge][point])]
                levels = ", ".join(f"{pin}={level}" for pin, level in sorted(state.assignment.items())) or "none"
                constrained = "" if constraint.index_2 is None else f"{constraint.index_2[point[1]]:.4g}"
                floor = " (on the floor)" if constraint.floor[edge][point] else ""
                lines.append(f"| {constraint.pin} against {constraint.related} {constraint.timing_type} | {edge} | "
                             f"{constraint.index_1[point[0]]:.4g} | {constrained} | {value:.4f}{floor} | {levels} |")
    return lines


def datasheet(path, model, judged, step=False, found=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    item = judged[(model.cell, model.corner)]
    status = "Released." if item["released"] else f"Left out of the released library: {', '.join(item['figures'])}."
    lines = [f"# {model.cell} at {model.corner}", "", status, "", "## Pins", "",
             "| pin | direction | capacitance (fF) rise | fall | function |", "|---|---|---|---|---|"]
    for name, pin in sorted(model.kit_cell.pins.items()):
        capacitance = model.capacitance.get(name, {})
        rise = f"{capacitance['rise'] / 1e-15:.3f}" if "rise" in capacitance else ""
        fall = f"{capacitance['fall'] / 1e-15:.3f}" if "fall" in capacitance else ""
        function = (pin.function or "").replace("|", "\\|")
        if getattr(pin, "three_state", None):
            function += f", three_state {pin.three_state}"
        lines.append(f"| {name} | {pin.direction} | {rise} | {fall} | {function} |")
    held = sorted(name for name, pin in model.kit_cell.pins.items() if getattr(pin, "three_state", None))
    loads = (f" The load of {', '.join(held)} is the external load. The library's index adds the pin's own "
             "capacitance, as OpenSTA does when it looks the tables up.") if held else ""
    lines += ["", "## Arcs", "", f"Delay and transition in ns at the first, middle and last table point, each the largest of its "
              "table over the side states. The ECSM waveform crosses the delay threshold at the largest delay and spans the "
              "largest transition, and after that crossing it follows the latest crossing of any side state."
              f"{loads}", "",
              "| arc | slew (ns) | load (pF) | cell_rise | cell_fall | rise_transition | fall_transition |",
              "|---|---|---|---|---|---|---|"]
    for arc in model.arcs:
        for i, j in ((0, 0), (len(arc.index_1) // 2, len(arc.index_2) // 2),
                     (len(arc.index_1) - 1, len(arc.index_2) - 1)):
            values = " | ".join(table_entry(arc, name, i, j) for name in
                                ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
            lines.append(f"| {arc_label(arc)} | {arc.index_1[i]:.4g} | "
                         f"{arc.index_2[j]:.4g} | {values} |")

    lines += constraint_lines(model)

    # PRECURSORS
    bumps = [(arc, edge, held) for arc in model.arcs for edge, held in sorted(arc.precursor.items())
             if held["volts"] > 0.0]
    lines += ["", "## Precursor bumps", ""]
    if bumps:
        lines += ["The largest bump toward the far rail before the output's last departure from its start band, "
                  "over every side state and table point. The edge, and so the ECSM waveform, is timed from that "
                  "departure, after the bump.", "",
                  "| arc | output edge | bump (V) | side state | slew (ns) | load (pF) |", "|---|---|---|---|---|---|"]
        for arc, edge, held in bumps:
            state = ", ".join(f"{pin}={level}" for pin, level in sorted(arc.states[held["state"]].assignment.items()))
            lines.append(f"| {arc_label(arc)} | {edge} | {held['volts']:.3f} | "
                         f"{state or 'none'} | {held['slew']:.4g} | {held['load']:.4g} |")
    else:
        lines.append("The output left its start band only for its edge, at every side state and table point.")

    heldout = worst(model.heldout)
    median = item["median_pct"]
    lines += ["", "## Figures", "",
              f"- Held-out worst error: {describe(heldout, 'error')} ({heldout['arc']} {heldout['table']}).",
              "- Kit median error: not applicable, because the kit ships no table at this supply." if step else
              f"- Kit median error: {'none' if median is None else f'{median:.2f}%'}"
              f"{' at equal external load' if held and median is not None else ''}.",
              f"- ECSM playback worst error: {item.get('playback') or 'none'}.",
              "- Drop derates per arc point are in `sweep/derates.csv` of the same build.",
              "- Not built yet for this cell: leakage and internal power."]
    lines += ["", "## Findings", "",
              "A finding is a point where the kit's shipped table differs from this cell by more than 5% or 2 ps, "
              "whichever is larger (`findings/findings.md` of the same build).", "", *found]
    path.write_text("\n".join(lines) + "\n")
