from pathlib import Path

import numpy as np
import pytest

from oxdroop.kit import FlipFlop, Kit, KitError, header_text

TT = "tt_025C_1v80"
SS = "ss_n40C_1v28"

TINY = '''
    cell ("sky130_fd_sc_hd__tiny_1") {
        area : 3.75;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \\
                        "0.3, 0.4");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.10");
                    index_2("0.001, 0.010");
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
'''

FLOP = '''
    cell ("sky130_fd_sc_hd__tinyflop_1") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") { direction : "input"; }
            pin ("D") { direction : "input"; }
            pin ("Q") { direction : "output"; function : "IQ"; signal_type : "test_scan_out"; }
        }
    }
}
'''


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def real_header():
    return header_text(str(Kit().liberty_path(TT)))


def fake_kit(root, header, cell=TINY, corner=TT):
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"sky130_fd_sc_hd__{corner}.lib").write_text(header + cell)
    return Kit(pdk_root=Path(root))


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# KIT AND CORNERS

def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_pdk_fails(tmp_path):
    with pytest.raises(KitError, match="no Liberty folder"):
        Kit(pdk_root=tmp_path)


def test_pdk_root_comes_from_the_environment(tmp_path, monkeypatch, real_header):
    fake_kit(tmp_path, real_header)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert Kit().pdk_root == tmp_path
    monkeypatch.delenv("PDK_ROOT")
    assert Kit().pdk_root == Path("/opt/pdk")


def test_corners_are_the_shipped_files(kit):
    corners = kit.corners()
    assert TT in corners and SS in corners
    assert len(corners) == 16
    assert not [corner for corner in corners if "ccsnoise" in corner]
    assert kit.liberty_path(TT).name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_missing_corner_fails(kit):
    with pytest.raises(KitError, match="tt_099C_1v80"):
        kit.liberty_path("tt_099C_1v80")
    with pytest.raises(KitError):
        kit.header("../lib/sky130_fd_sc_hd__tt_025C_1v80")


# HEADERS

def test_every_shipped_header_is_handled(kit):
    files = sorted(kit.library_dir.glob("sky130_fd_sc_hd__*.lib"))
    assert len(files) == 18
    for path in files:
        corner = path.name[len("sky130_fd_sc_hd__"):-len(".lib")]
        header = kit.header(corner)
        assert header.library == "sky130_fd_sc_hd__" + corner.removesuffix("_ccsnoise")
        assert header.driver_waveform_name == "ramp"
        assert header.operating_conditions.name == corner.removesuffix("_ccsnoise")
        assert header.voltage_map["VPWR"] == header.nom_voltage


def test_tt_header(kit):
    header = kit.header(TT)
    assert header.time_unit == 1e-9
    assert header.capacitive_load_unit == 1e-12
    assert header.voltage_unit == 1.0
    assert header.leakage_power_unit == 1e-9
    assert header.current_unit == 1e-3
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50.0
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50.0
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80.0
    assert header.slew_derate_from_library == 1.0
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 25.0, 1.0)
    assert header.default_max_transition == 1.5
    assert header.operating_conditions.voltage == 1.8
    assert header.voltage_map["VGND"] == 0.0
    assert header.driver_waveform_slews[0] == 0.01 and header.driver_waveform_slews[-1] == 1.5
    assert header.driver_waveform_voltages == (0.0, 0.5, 1.0)
    assert header.driver_waveform_times[-1] == (0.0, 1.25, 2.5)


def test_ss_header(kit):
    header = kit.header(SS)
    assert header.time_unit == 1e-9
    assert header.slew_derate_from_library == 1.0
    assert header.slew_lower_threshold_pct_rise == 20.0
    assert header.slew_upper_threshold_pct_fall == 80.0
    assert (header.nom_voltage, header.nom_temperature) == (1.28, -40.0)
    assert header.default_max_transition == 5.0
    assert header.operating_conditions.temperature == -40.0
    assert header.driver_waveform_slews[-1] == 5.0


def test_templates(kit):
    templates = kit.header(TT).templates
    assert templates["del_1_7_7"].kind == "lu_table_template"
    assert templates["del_1_7_7"].variables == ("input_net_transition",
                                                "total_output_net_capacitance")
    assert templates["vio_3_3_1"].variables == ("related_pin_transition",
                                                "constrained_pin_transition")
    assert templates["constraint_3_0_1"].variables == ("related_pin_transition",)
    assert templates["constraint_3_0_1"].indices == ((1.0, 2.0, 3.0),)
    assert templates["power_outputs_1"].kind == "power_lut_template"


def test_fake_kit_reads_back(tmp_path, real_header):
    kit = fake_kit(tmp_path, real_header)
    assert kit.header(TT).nom_voltage == 1.8
    cell = kit.cell(TT, "tiny_1")
    assert cell.pins["Y"].function == "(!A)"
    assert cell.timing["Y"][0].tables["cell_rise"].values.tolist() == [[0.1, 0.2], [0.3, 0.4]]


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1fortnight";', "time_unit"),
    ('voltage_unit : "1V";', 'voltage_unit : "1kV2";', "voltage_unit"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nJ";', "leakage_power_unit"),
    ('current_unit : "1mA";', 'current_unit : "2mA";', "current_unit"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "nf");',
     "capacitive_load_unit"),
    ("    slew_upper_threshold_pct_rise :  80.00000000;\n", "", "slew_upper_threshold_pct_rise"),
    ("    input_threshold_pct_fall : 50.000000000;\n", "", "input_threshold_pct_fall"),
    ("    slew_derate_from_library : 1.0000000000;\n", "", "slew_derate_from_library"),
    ("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0.0;",
     "slew_derate_from_library"),
    ("slew_lower_threshold_pct_fall : 20.000000000;", "slew_lower_threshold_pct_fall : 80.0;",
     "do not increase"),
    ("output_threshold_pct_rise : 50.000000000;", "output_threshold_pct_rise : 100.0;",
     "outside 0 to 100"),
    ("nom_voltage : 1.8000000000;", "nom_voltage : high;", "nom_voltage"),
    ('        driver_waveform_name : "ramp";\n', "", "driver_waveform_name"),
    ('"0.0000000000, 0.4166666700, 0.8333333300"', '"0.0000000000, 0.3000000000, 0.8333333300"',
     "not a straight ramp"),
    ('"0.0000000000, 0.4166666700, 0.8333333300"', '"0.0000000000, 0.4166766700, 0.8333333300"',
     "not a straight ramp"),
    ('index_2("0.0000000000, 0.5000000000, 1.0000000000");',
     'index_2("0.0000000000, 0.5000000000, 0.9000000000");', "not rising from 0 to 1"),
    ('voltage_map("VSS", 0.0000000000);', 'voltage_map("VPWR", 1.7000000000);', "two values"),
])
def test_unhandled_header_values_fail(tmp_path, real_header, old, new, message):
    kit = fake_kit(tmp_path, edited(real_header, old, new))
    with pytest.raises(KitError, match=message):
        kit.header(TT)


def test_ramp_within_tolerance_passes(tmp_path, real_header):
    header = edited(real_header, '"0.0000000000, 0.4166666700, 0.8333333300"',
                    '"0.0000000000, 0.4166716700, 0.8333333300"')
    assert fake_kit(tmp_path, header).header(TT).driver_waveform_name == "ramp"


def test_garbled_header_names_the_line(tmp_path, real_header):
    kit = fake_kit(tmp_path, edited(real_header, 'time_unit : "1ns";', 'time_unit : "1ns"'))
    with pytest.raises(KitError, match=r"line 1[0-9]: expected ';'"):
        kit.header(TT)


def test_file_without_cells_fails(tmp_path, real_header):
    kit = fake_kit(tmp_path, real_header, cell="}\n")
    with pytest.raises(KitError, match="no cell group"):
        kit.header(TT)


# CELLS

def test_both_cell_names_work(kit):
    short = kit.cell(TT, "clkbuf_8")
    full = kit.cell(TT, "sky130_fd_sc_hd__clkbuf_8")
    assert short.name == full.name == "sky130_fd_sc_hd__clkbuf_8"
    assert short.area == full.area == pytest.approx(13.7632)


def test_missing_cell_fails(kit):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__inv_99"):
        kit.cell(TT, "inv_99")
    with pytest.raises(KitError, match="inv_1 is not in"):
        kit.cell(TT, "sky130_fd_sc_hd__sky130_fd_sc_hd__inv_1")


def test_clkbuf_8(kit):
    cell = kit.cell(TT, "clkbuf_8")
    assert set(cell.pins) == {"A", "X"}
    assert cell.pins["A"].direction == "input"
    assert cell.pins["A"].capacitance > 0.0
    assert cell.pins["A"].rise_capacitance > 0.0 and cell.pins["A"].fall_capacitance > 0.0
    assert cell.pins["A"].clock is False
    output = cell.pins["X"]
    assert (output.direction, output.function, output.three_state) == ("output", "(A)", None)
    assert output.max_capacitance > 0.0 and output.max_transition > 0.0
    assert (output.related_power_pin, output.related_ground_pin) == ("VPWR", "VGND")
    assert cell.pg_pins["VPWR"].pg_type == "primary_power"
    assert cell.pg_pins["VNB"].voltage_name == "VNB"
    assert cell.ff is None and cell.test_cell is None
    assert cell.timing["A"] == ()
    (arc,) = cell.timing["X"]
    assert (arc.related_pin, arc.timing_sense, arc.timing_type, arc.when) == (
        "A", "positive_unate", "combinational", None)
    assert set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    table = arc.tables["cell_rise"]
    assert table.template == "del_1_7_7"
    assert table.values.shape == (7, 7)
    with pytest.raises(ValueError):
        table.values[0, 0] = 0.0


def test_a221oi_2_leakage(kit):
    cell = kit.cell(TT, "a221oi_2")
    assert len(cell.leakage) == 32
    assert all(entry.when and entry.value > 0.0 for entry in cell.leakage)
    assert len({entry.when for entry in cell.leakage}) == 32


def test_sdfrtp_1(kit):
    cell = kit.cell(TT, "sdfrtp_1")
    assert set(cell.pins) == {"CLK", "D", "Q", "RESET_B", "SCD", "SCE"}
    assert cell.pins["CLK"].clock is True
    assert cell.pins["Q"].function == "IQ"
    assert cell.ff.variables == ("IQ", "IQ_N")
    assert cell.ff.next_state == "(D&!SCE) | (SCD&SCE)"
    assert (cell.ff.clear, cell.ff.clocked_on, cell.ff.preset) == ("!RESET_B", "CLK", None)

    types = {arc.timing_type: arc for arc in cell.timing["D"]}
    assert set(types) == {"setup_rising", "hold_rising"}
    setup = types["setup_rising"]
    assert setup.timing_sense is None
    assert setup.tables["rise_constraint"].template == "vio_3_3_1"
    assert setup.tables["rise_constraint"].values.shape == (3, 3)

    (pulse,) = cell.timing["CLK"]
    assert pulse.timing_type == "min_pulse_width"
    table = pulse.tables["rise_constraint"]
    assert table.index_2 is None
    assert table.values.shape == (1, 3)

    recovery = [arc for arc in cell.timing["RESET_B"] if arc.timing_type == "recovery_rising"]
    assert set(recovery[0].tables) == {"rise_constraint"}


@pytest.mark.parametrize("corner", [TT, SS])
def test_sdfrtp_1_test_cell(kit, corner):
    test_cell = kit.cell(corner, "sdfrtp_1").test_cell
    assert test_cell.ff == FlipFlop(("IQ", "IQ_N"), "D", "!RESET_B", None, "CLK")
    assert dict(test_cell.pins) == {
        "CLK": ("input", None, None),
        "D": ("input", None, None),
        "Q": ("output", "IQ", "test_scan_out"),
        "RESET_B": ("input", None, None),
        "SCD": ("input", None, "test_scan_in"),
        "SCE": ("input", None, "test_scan_enable"),
    }
    assert test_cell.pins["SCE"].signal_type == "test_scan_enable"


def test_dfrtp_1_has_no_test_cell(kit):
    cell = kit.cell(TT, "dfrtp_1")
    assert cell.test_cell is None
    assert cell.ff.next_state == "D"


def test_fake_flop_reads_back(tmp_path, real_header):
    cell = fake_kit(tmp_path, real_header, FLOP).cell(TT, "tinyflop_1")
    assert cell.ff == cell.test_cell.ff == FlipFlop(("IQ", "IQ_N"), "D", None, None, "CLK")
    assert cell.test_cell.pins["Q"] == ("output", "IQ", "test_scan_out")


@pytest.mark.parametrize("old, new, message", [
    ('            ff ("IQ","IQ_N") {\n                clocked_on',
     '            ff ("IQ") {\n                clocked_on',
     "ff group of test_cell of .* does not name two variables"),
    ('            pin ("D") { direction : "input"; }', '            pin ("D") { function : "D"; }',
     "pin D of test_cell of .* has no direction"),
    ('                next_state : "D";\n            }\n            pin',
     '                next_state : "D";\n            }\n'
     '            ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }\n            pin',
     "test_cell of .* has 2 ff groups"),
    ('            pin ("CLK") { direction : "input"; }', '            pin ("CK") { direction : "input"; }',
     "test_cell of .* has pin CK, which the cell lacks"),
    ('            pin ("CLK") { direction : "input"; }', '            latch ("IQ","IQ_N") { data_in : "D"; }',
     "test_cell of .* holds latch groups"),
])
def test_garbled_test_cell_fails(tmp_path, real_header, old, new, message):
    kit = fake_kit(tmp_path, real_header, edited(FLOP, old, new))
    with pytest.raises(KitError, match=message):
        kit.cell(TT, "tinyflop_1")


def test_test_cell_without_ff_fails(tmp_path, real_header):
    start = FLOP.index("        test_cell () {\n") + len("        test_cell () {\n")
    kit = fake_kit(tmp_path, real_header, FLOP[:start] + FLOP[FLOP.index('            pin ("CLK")', start):])
    with pytest.raises(KitError, match="test_cell of .* has no ff group"):
        kit.cell(TT, "tinyflop_1")


def test_ebufn_4(kit):
    cell = kit.cell(TT, "ebufn_4")
    assert cell.pins["Z"].three_state == "(TE_B)"
    types = {arc.timing_type: arc for arc in cell.timing["Z"]}
    assert set(types) == {"combinational", "three_state_enable", "three_state_disable"}
    disable = types["three_state_disable"].tables
    assert disable["rise_transition"].template == "scalar"
    assert disable["rise_transition"].index_1 is None
    assert disable["rise_transition"].values.shape == (1, 1)
    assert disable["cell_rise"].values.shape == (7, 7)
    assert types["three_state_enable"].timing_sense == "negative_unate"


def test_garbled_cell_fails(tmp_path, real_header):
    kit = fake_kit(tmp_path, real_header, edited(TINY, '"0.3, 0.4");\n                }\n'
                                             '                cell_fall', '"0.3, 0.4");\n'
                                             '                cell_fall'))
    with pytest.raises(KitError, match="brace is missing"):
        kit.cell(TT, "tiny_1")


def test_unterminated_string_fails(tmp_path, real_header):
    kit = fake_kit(tmp_path, real_header, edited(TINY, 'function : "(!A)";', 'function : "(!A);'))
    with pytest.raises(KitError, match=r"line 17\d: expected ';'"):
        kit.cell(TT, "tiny_1")
    kit = fake_kit(tmp_path / "end", real_header, TINY.rstrip()[:-1].rstrip()[:-1] + '"\n')
    with pytest.raises(KitError, match="cannot read"):
        kit.cell(TT, "tiny_1")


def test_unclosed_cell_fails(tmp_path, real_header):
    kit = fake_kit(tmp_path, real_header, TINY.rstrip().removesuffix("}").rstrip()[:-1])
    with pytest.raises(KitError, match="not closed"):
        kit.cell(TT, "tiny_1")


def test_table_shape_must_match_indices(tmp_path, real_header):
    kit = fake_kit(tmp_path, real_header,
                   edited(TINY, 'values("0.1, 0.2", "0.3, 0.4");', 'values("0.1, 0.2", "0.3");'))
    with pytest.raises(KitError, match="unequal length"):
        kit.cell(TT, "tiny_1")
    kit = fake_kit(tmp_path / "short", real_header,
                   edited(TINY, 'values("0.1, 0.2", "0.3, 0.4");', 'values("0.1, 0.2");'))
    with pytest.raises(KitError, match="1 by 2 values"):
        kit.cell(TT, "tiny_1")


def test_table_without_index_fails(tmp_path, real_header):
    cell = edited(edited(TINY, 'index_1("0.01, 0.10");', ""), 'index_2("0.001, 0.010");', "")
    with pytest.raises(KitError, match="placeholders"):
        fake_kit(tmp_path, real_header, cell).cell(TT, "tiny_1")


# GRIDS

@pytest.mark.parametrize("corner, last_slew", [(TT, 1.5), (SS, 5.0)])
def test_grids(kit, corner, last_slew):
    slews, loads = kit.grid(corner, "clkbuf_8", "X", "A")
    assert slews.shape == loads.shape == (7,)
    assert slews[0] == 0.01 and slews[-1] == last_slew
    assert loads[0] == 0.0005
    table = kit.cell(corner, "clkbuf_8").timing["X"][0].tables["fall_transition"]
    assert np.array_equal(table.index_1, slews) and np.array_equal(table.index_2, loads)
    grids = [kit.grid(corner, "a221oi_2", "Y", pin) for pin in ["A1", "A2", "B1", "B2", "C1"]]
    for slews_found, loads_found in grids:
        assert np.array_equal(slews_found, slews)
        assert np.array_equal(loads_found, grids[0][1])
    assert not np.array_equal(grids[0][1], loads)


@pytest.mark.parametrize("corner, middle, last", [(TT, 0.5, 1.5), (SS, 2.5, 5.0)])
def test_constraint_grids(kit, corner, middle, last):
    related, constrained = kit.grid(corner, "sdfrtp_1", "D", "CLK")
    assert related.tolist() == constrained.tolist() == [0.01, middle, last]
    pulse, none = kit.grid(corner, "sdfrtp_1", "CLK", "CLK")
    assert pulse.tolist() == [0.01, middle, last] and none is None


def test_grid_of_a_missing_arc_fails(kit):
    with pytest.raises(KitError, match="no indexed table"):
        kit.grid(TT, "clkbuf_8", "X", "B")
    with pytest.raises(KitError, match="no pin W"):
        kit.grid(TT, "clkbuf_8", "W", "A")


def test_grid_with_different_tables_fails(tmp_path, real_header):
    kit = fake_kit(tmp_path, real_header, edited(TINY, '"0.001, 0.010"', '"0.001, 0.020"'))
    with pytest.raises(KitError, match="different grids"):
        kit.grid(TT, "tiny_1", "Y", "A")
    kit = fake_kit(tmp_path / "other", real_header)
    slews, loads = kit.grid(TT, "tiny_1", "Y", "A")
    assert slews.tolist() == [0.01, 0.1] and loads.tolist() == [0.001, 0.01]
