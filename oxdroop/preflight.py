import tomllib

from .bench.reduce import BAND, FAR
from .config import ROOT, ConfigError, full_name
from .kit import Kit, KitError
from .planning import NETLISTS, netlist_path

SIGNOFF = ROOT / "signoff"
GRID_TOLERANCE = 1e-9  # relative, between a committed grid's ends and the kit's


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def check(flow, scope, study=None):
    """What a run of the scope reads, checked before anything is removed or simulated.

    A side study extracts its own netlists and is judged through its own signoff scope file."""
    flow.check_scope(scope)
    check_fractions(flow)
    kit = check_kit(flow)
    check_grids(flow, kit)
    check_proof(flow, kit)
    cells, corners = flow.scope(scope)
    kit_corners = [corner.name for corner in corners]
    if study:
        check_scope_file(flow, scope, f"study_{study}", kit_corners, f"build/study/{study}/lib",
                         f"the study's kit medians are read through `signoff run signoff/{flow.library}.toml "
                         f"-D scope=study_{study}`")
        return
    check_netlists(flow, scope, cells + [flow.playback["receiver"]])
    steps = [step.name for step in flow.steps(scope)]
    check_scope_file(flow, scope, f"{scope}_unreleased", kit_corners, f"build/{scope}/unreleased",
                     f"the kit-median stage reads it through `signoff run signoff/{flow.library}.toml "
                     f"-D scope={scope}_unreleased`")
    check_scope_file(flow, scope, scope, kit_corners + steps, f"build/{scope}/lib",
                     f"`signoff run signoff/{flow.library}.toml -D scope={scope}` judges the scope's libraries "
                     "through it")


# FLOW
def check_fractions(flow):
    for fraction in flow.fractions:
        if not BAND <= fraction <= FAR:
            raise ConfigError(f"{flow.path.name}: [ecsm] fractions: must lie between {BAND} and {FAR}, where the "
                              f"reduction finds every crossing, not {fraction!r}")


def check_kit(flow):
    try:
        kit = Kit(flow.kit)
    except KitError as error:
        raise ConfigError(f"{flow.path.name}: kit: {error}") from None
    families = [name for name in flow.families]
    for name in families:
        try:
            kit.liberty_path(name)
        except KitError as error:
            raise ConfigError(f"{flow.path.name}: [[corner]] {name}: {error}") from None
    for cell in flow.cells:
        try:
            kit.cell(families[0], cell)
        except KitError as error:
            raise ConfigError(f"{flow.path.name}: [cells] {cell}: {error}") from None
    return kit


def check_grids(flow, kit):
    """Every committed grid must lie inside the kit's index of its table, in the bench's loads."""
    for cell, families in flow.refined.items():
        for family, grids in families.items():
            for key, grid in grids.items():
                place = f'{flow.path.name}: [refined.{cell}.{family}] "{key}"'
                output, related = key.split(".")
                try:
                    index = kit.load_grid(family, cell, output, related)
                except KitError as error:
                    raise ConfigError(f"{place}: {error}") from None
                for axis, kit_index in zip(("index_1", "index_2"), index):
                    low, high = float(kit_index[0]), float(kit_index[-1])
                    for value in grid[axis]:
                        if value < low * (1 - GRID_TOLERANCE) or value > high * (1 + GRID_TOLERANCE):
                            raise ConfigError(f"{place}.{axis}: must lie inside the kit's index from {low:g} to "
                                              f"{high:g}, not {value!r}")


def check_proof(flow, kit):
    """The proof's design, and its slews and load inside the kit's index of the flop's clock-to-Q table."""
    settings = flow.proof
    design = ROOT / settings["design"]
    if not design.is_file():
        raise ConfigError(f"{flow.path.name}: [proof] design: {settings['design']!r} is missing")
    for family in flow.families:
        slews, loads = kit.load_grid(family, settings["flop"], "Q", "CLK")
        for key, index in (("clock_slew_ns", slews), ("input_slew_ns", slews), ("output_load_pf", loads)):
            value = float(settings[key])
            if not float(index[0]) <= value <= float(index[-1]):
                raise ConfigError(f"{flow.path.name}: [proof] {key}: must lie inside the kit's index of "
                                  f"{settings['flop']} at {family}, from {float(index[0]):g} to {float(index[-1]):g}, "
                                  f"not {settings[key]!r}")


# NETLISTS
def check_netlists(flow, scope, cells):
    for cell in dict.fromkeys(cells):
        path = netlist_path(cell)
        if not path.is_file():
            raise ConfigError(f"{shown(path)}: missing, the committed netlist of {cell}, which scope {scope} needs; "
                              f"extract it with `python -m oxdroop.extract extract --cells {cell} --out "
                              f"{shown(NETLISTS)}`, check it with `python -m oxdroop.extract lvs --cells {cell}` "
                              "and commit it")


# SIGNOFF SCOPE FILES
def check_scope_file(flow, scope, variant, corners, folder, reader):
    path = SIGNOFF / f"scope_{variant}.toml"
    name = shown(path)
    if not path.is_file():
        raise ConfigError(f"{name}: missing; {reader}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{name}: {error}") from None

    # CELLS
    listed = data.get("library", {}).get("cells")
    if not isinstance(listed, list):
        raise ConfigError(f"{name}: [library] cells: missing")
    cells, _ = flow.scope(scope)
    compare(name, "[library] cells", listed, [full_name(cell) for cell in cells], scope)

    # CORNERS
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ConfigError(f"{name}: [[corner]]: must be an array of tables")
    compare(name, "[[corner]] names", [entry.get("name") for entry in entries], corners, scope)
    for entry in entries:
        if "lib" in entry:
            wanted = [f"{folder}/{entry['name']}/{flow.library}__{entry['name']}.lib"]
            if entry["lib"] != wanted:
                raise ConfigError(f"{name}: [[corner]] {entry['name']} lib: must be {wanted}, not {entry['lib']!r}")


def compare(name, place, listed, wanted, scope):
    doubled = sorted({item for item in listed if listed.count(item) > 1}, key=str)
    if doubled:
        raise ConfigError(f"{name}: {place}: names {', '.join(map(str, doubled))} twice")
    lacking = [item for item in wanted if item not in listed]
    if lacking:
        raise ConfigError(f"{name}: {place}: lacks {', '.join(lacking)}, which scope {scope} builds")
    extra = [item for item in listed if item not in wanted]
    if extra:
        raise ConfigError(f"{name}: {place}: names {', '.join(map(str, extra))}, which scope {scope} does not build")
