"""Tests of the datasheet's table code, data readers and M7 removal, on cases in tests/cases."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts" / "datasheet"))
sys.path.insert(0, str(ROOT / "scripts"))

import extracted_without_m7  # noqa: E402
import generate  # noqa: E402
from test_benches import derive_tc_without_m7, run_bench  # noqa: E402
from values import ValuesError, parse_where, picofarads, read_values, spread  # noqa: E402
from wrdata import DataError, range_runs, read_wrdata  # noqa: E402

ORDERS = ["datasheet_values.csv", "datasheet_values_reversed.csv"]


def sheet(*figures, **settings):
    return dict({"typical_corner": "tt", "netlist": "extracted core, schematic mux and buffer",
                 "decimals": {"ppm/C": 1, "%": 2, "dB": 1}, "figure": list(figures)}, **settings)


TC = {"table": "electrical", "parameter": "TC", "row": "tc_corners", "where": {"full_range": 0},
      "typical_row": "tc_typ", "unit": "ppm/C"}


# values.csv

@pytest.mark.parametrize("name", ORDERS)
def test_spread_over_corners(name):
    values = read_values(CASES / name)
    result = spread(values, "tc_corners", {"full_range": 0}, unit="ppm/C", typical_row="tc_typ")
    assert (result.least.value, result.least.corner, result.least.settings["vdd"]) == (14.8, "tt", "1.7")
    assert (result.greatest.value, result.greatest.corner, result.greatest.settings["vdd"]) == (113.8, "ff_hot", "3.6")
    assert result.typical.value == 15.3 and result.typical.row == "tc_typ"


@pytest.mark.parametrize("name", ORDERS)
def test_spread_keeps_to_its_range(name):
    result = spread(read_values(CASES / name), "tc_corners", {"full_range": 1}, unit="ppm/C", typical_row="tc_typ")
    assert (result.least.value, result.typical.value, result.greatest.value) == (14.7, 15.4, 113.7)


@pytest.mark.parametrize("name", ORDERS)
def test_spread_typical_narrowed_by_load(name):
    result = spread(read_values(CASES / name), "phase_margin", unit="deg", typical_where={"cload": "10p"})
    assert (result.least.value, result.typical.value, result.greatest.value) == (57.2, 80.0, 94.9)


TYPICAL_OUTSIDE = [
    "tc_typ,tt full_range=0,11.3,ppm/C,schematic",
    "tc_corners,tt full_range=0 vdd=3.6,11.7,ppm/C,schematic",
    "tc_corners,ff_hot full_range=0 vdd=1.7,105.1,ppm/C,schematic",
    "tc_typ,tt full_range=1,120.0,ppm/C,schematic",
    "tc_corners,tt full_range=1 vdd=3.6,13.4,ppm/C,schematic",
    "tc_corners,ff_hot full_range=1 vdd=1.7,109.2,ppm/C,schematic",
]


@pytest.mark.parametrize("lines", [TYPICAL_OUTSIDE, TYPICAL_OUTSIDE[::-1]])
def test_min_and_max_take_in_a_typical_from_another_row(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    below = spread(read_values(path), "tc_corners", {"full_range": 0}, unit="ppm/C", typical_row="tc_typ")
    assert (below.least.value, below.least.row, below.typical.value, below.greatest.value) == \
        (11.3, "tc_typ", 11.3, 105.1)
    above = spread(read_values(path), "tc_corners", {"full_range": 1}, unit="ppm/C", typical_row="tc_typ")
    assert (above.least.value, above.typical.value, above.greatest.value, above.greatest.row) == \
        (13.4, 120.0, 120.0, "tc_typ")


def test_two_typical_values_fail():
    with pytest.raises(ValuesError, match="2 values for the typical figure"):
        spread(read_values(CASES / ORDERS[0]), "phase_margin", unit="deg")


def test_missing_row_fails():
    with pytest.raises(ValuesError, match="row model_agreement: no value"):
        spread(read_values(CASES / ORDERS[0]), "model_agreement", unit="mV")


def test_unit_mismatch_fails():
    with pytest.raises(ValuesError, match="unit dB, expected mV"):
        spread(read_values(CASES / ORDERS[0]), "psrr_10k", unit="mV")


def test_sim_and_run_spellings_match():
    assert parse_where("tt cload=20p full_range=1.0 vdd=3.3") == (
        "tt", {"cload": "20p", "full_range": "1", "vdd": "3.3"}, "")
    assert parse_where("tt full_range=0 temp=27, sigma/mean of 40 samples")[2] == "sigma/mean of 40 samples"


@pytest.mark.parametrize("name, message", [
    ("datasheet_values_garbled.csv", "line 3: value '' of row tc_typ is not a number"),
    ("datasheet_values_header.csv", "header is"),
    ("datasheet_values_where.csv", "garbled condition"),
    ("no_such_values.csv", "No such file"),
])
def test_bad_values_file_fails(name, message):
    with pytest.raises(ValuesError, match=message):
        read_values(CASES / name)


def test_empty_values_file_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValuesError, match="no values"):
        read_values(tmp_path / "values.csv")


def test_picofarads():
    assert picofarads("20p") == 20 and picofarads("500f") == 0.5 and picofarads("2e-12") == pytest.approx(2)
    with pytest.raises(ValuesError):
        picofarads("large")


# table

@pytest.mark.parametrize("name", ORDERS)
def test_table_row_known_answer(name):
    figures = sheet(TC)
    lines = generate.measure(figures, read_values(CASES / name))
    [row] = generate.table_rows(lines, figures, "electrical")
    assert row == ["TC", "", "14.8", "15.3", "113.8", "ppm/C", "extracted core, schematic mux and buffer",
                   "tc_corners: min tt 1.7 V, typ tt (tc_typ), max ff_hot 3.6 V"]


def test_table_scales_and_hides_columns():
    mismatch = {"table": "electrical", "parameter": "Mismatch", "row": "vref_mismatch", "where": {"full_range": 0},
                "unit": "sigma/mean", "scale": 100, "shown_unit": "%", "show": ["typ"]}
    figures = sheet(mismatch)
    [row] = generate.table_rows(generate.measure(figures, read_values(CASES / ORDERS[0])), figures, "electrical")
    assert row[2:6] == ["", "1.35", "", "%"]


def test_every_missing_figure_is_named():
    psrr = {"table": "electrical", "parameter": "PSRR", "row": "psrr_10k", "unit": "dB"}
    model = {"table": "electrical", "parameter": "Model", "row": "model_agreement", "unit": "mV"}
    noise = {"table": "electrical", "parameter": "Noise", "row": "noise_rms", "unit": "uV"}
    with pytest.raises(generate.SheetError) as error:
        generate.measure(sheet(psrr, model, TC, noise), read_values(CASES / ORDERS[0]))
    assert "Model: row model_agreement" in str(error.value) and "Noise: row noise_rms" in str(error.value)
    assert "PSRR" not in str(error.value)


def test_project_figure_list_loads():
    figures = generate.load_figures()
    rows = {figure["row"] for figure in figures["figure"]}
    assert {"model_agreement", "psrr_worst", "tc_corners", "phase_margin", "pd_current"} <= rows
    assert {plot["file"] for plot in figures["plot"]} >= {"vref_temperature.png", "load_step.png"}


def test_unknown_figure_key_fails(tmp_path):
    (tmp_path / "figures.toml").write_text('[[figure]]\ntable = "electrical"\nparameter = "x"\nrow = "r"\n'
                                           'unit = "V"\nminimum = 1\n')
    with pytest.raises(generate.SheetError, match="unknown keys"):
        generate.load_figures(tmp_path / "figures.toml")


# the run behind the values

def make_run(tmp_path, verdict="OPEN", core="* core, extracted by Magic"):
    run = tmp_path / "lepcurve"
    (run / "spec").mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "spec" / "values.csv").write_text((CASES / ORDERS[0]).read_text())
    (run / "report.json").write_text(json.dumps({"verdict": verdict, "version": "test"}))
    (run / "netlists" / "core.spice").write_text(core + "\n.subckt core VDD VSS\n.ends core\n")
    return run / "spec" / "values.csv"


def test_whole_run_accepted(tmp_path):
    assert generate.check_run(make_run(tmp_path), sheet(TC))["verdict"] == "OPEN"


@pytest.mark.parametrize("verdict, core, message", [
    ("PARTIAL", "* core, extracted by Magic", "not a whole run"),
    ("OPEN", "** sch_path: cells/core.sch", "not the extracted core"),
])
def test_partial_or_schematic_run_fails(tmp_path, verdict, core, message):
    with pytest.raises(generate.SheetError, match=message):
        generate.check_run(make_run(tmp_path, verdict, core), sheet(TC))


def test_values_from_a_sim_fail(tmp_path):
    values = make_run(tmp_path)
    (values.parent.parent / "report.json").unlink()
    with pytest.raises(generate.SheetError, match="whole `signoff run`"):
        generate.check_run(values, sheet(TC))


def test_missing_plot_run_fails(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "psrr.png").write_bytes(b"")
    plots = {"plot": [{"file": "psrr.png", "caption": "PSRR.", "runs": ["psrr"]},
                      {"file": "load_step.png", "caption": "Load step.", "runs": ["loadstep"]}]}
    with pytest.raises(generate.SheetError) as error:
        generate.figure_blocks(plots, tmp_path / "runs", tmp_path / "doc")
    assert "psrr/command is missing" in str(error.value) and "load_step.png is missing" in str(error.value)


# wrdata files

def test_wrdata_by_header():
    data = read_wrdata(CASES / "wrdata_named.data", ["temperature", "vref"])
    assert data == {"temperature": [-40.0, 27.0, 125.0], "vref": [0.5956, 0.597, 0.5965]}


def test_wrdata_without_header():
    data = read_wrdata(CASES / "wrdata_bare.data", ["time", "v(VREF)"])
    assert data["v(VREF)"] == [0.0, 0.3, 0.6] and data["time"][2] == pytest.approx(2e-6)


def test_wrdata_with_a_scale_per_vector():
    assert read_wrdata(CASES / "wrdata_two_scales.data", ["cold"])["cold"] == [0.6, 0.601]


@pytest.mark.parametrize("name, names, message", [
    ("wrdata_scales_disagree.data", ["cold"], "scale columns disagree"),
    ("wrdata_short_row.data", ["time", "v(VREF)"], "line 3"),
    ("wrdata_named.data", ["temperature", "v(VREF)"], "no column 'v\\(VREF\\)'"),
    ("no_such.data", ["time"], "No such file"),
])
def test_bad_wrdata_fails(name, names, message):
    with pytest.raises(DataError, match=message):
        read_wrdata(CASES / name, names)


def test_runs_by_range(tmp_path):
    for name in ("tt_full_range_0.0_vdd_3.3", "tt_full_range_1.0_vdd_3.3"):
        (tmp_path / "spec" / "tc" / name).mkdir(parents=True)
        (tmp_path / "spec" / "tc" / name / "tc_curve.data").write_text("")
    assert sorted(range_runs(tmp_path, "tc_curve.data")) == [0, 1]
    with pytest.raises(DataError, match="no run wrote"):
        range_runs(tmp_path, "psrr_curve.data")


def test_runs_at_a_temperature_of_their_own_left_out(tmp_path):
    for name in ("tt_full_range_0.0_temp_-40_vdd_3.3", "tt_full_range_0.0_vdd_3.3",
                 "tt_full_range_1.0_temp_-40_vdd_3.3"):
        (tmp_path / "spec" / "startup" / name).mkdir(parents=True)
        (tmp_path / "spec" / "startup" / name / "startup_curve.data").write_text("")
    runs = range_runs(tmp_path, "startup_curve.data")
    assert sorted(runs) == [0]
    assert runs[0].parent.name == "tt_full_range_0.0_vdd_3.3"
    # the plots need both ranges, and the 0.6 V range's only run is at -40 C
    with pytest.raises(DataError, match="no run of full_range=1"):
        range_runs(tmp_path, "startup_curve.data", ranges=(0, 1))


# the curve that tc.sp writes, on the linear stand-in: 1000 ppm/C about 0.6 V at 27 C

def test_tc_curve_known_answer(tmp_path):
    run_bench(tmp_path, "tc", "standin_tc_line.sp", slope_ppm=1000)
    data = read_wrdata(tmp_path / "tc_curve.data", ["temperature", "vref"])
    assert len(data["temperature"]) == 25
    assert data["temperature"][0] == pytest.approx(-40) and data["temperature"][-1] == pytest.approx(125)
    assert data["temperature"] == sorted(data["temperature"])
    for temperature, vref in zip(data["temperature"], data["vref"]):
        assert vref == pytest.approx(0.6 * (1 + 1e-3 * (temperature - 27)), rel=1e-5)


# the deck without M7, derived from tc.sp by make

def test_tc_twin_differs_only_in_netlist(tmp_path):
    result, derived = derive_tc_without_m7(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    tc = (ROOT / "benches" / "tc.sp").read_text().splitlines()
    twin = derived.read_text().splitlines()
    assert twin[0].startswith("* generated by make from benches/tc.sp")
    assert len(tc) == len(twin)
    changed = [(a, b) for a, b in zip(tc, twin) if a != b]
    assert [b for _, b in changed[1:]] == [".include build/derived/without_m7_extracted.spice",
                                           "Xdut VDD 0 VDDD RANGE PD VREF lepcurve_without_m7"]


# an include or instance that the rule does not recognise is left as it was, and must stop make
@pytest.mark.parametrize("line, changed", [(".include spice/lepcurve.spice", '.include "spice/lepcurve.spice"'),
                                           ("Xdut VDD 0 VDDD RANGE PD VREF lepcurve",
                                            "XDUT VDD 0 VDDD RANGE PD VREF lepcurve")])
def test_tc_twin_fails_when_not_swapped(tmp_path, line, changed):
    tc = (ROOT / "benches" / "tc.sp").read_text()
    assert line in tc.splitlines()
    result, derived = derive_tc_without_m7(tmp_path, tc.replace(line, changed))
    assert result.returncode != 0
    assert "not swapped for lepcurve_without_m7" in result.stdout + result.stderr
    assert not derived.exists() and not derived.with_suffix(".sp.tmp").exists()


# M7 out of the extracted core

def test_m7_removed_once():
    netlist, removed = extracted_without_m7.without_m7((CASES / "extracted_core.spice").read_text())
    assert removed.split()[0] == "X4"
    assert ".subckt core_without_m7 VDD VSS pbias_c tap_full tap_half" in netlist
    assert "X4 " not in netlist and "sg13_hv_nmos w=0.5u" in netlist and "X3 VSS vg_tap tap_half" in netlist
    assert netlist.rstrip().endswith(".ends core_without_m7")


@pytest.mark.parametrize("case, message", [("extracted_core_two_m7.spice", "found 2"),
                                           ("sizing_reference.toml", "no .subckt core")])
def test_m7_not_found_exactly_once_fails(tmp_path, case, message):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "extracted_without_m7.py"),
                             str(CASES / case), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "out.spice").exists()


# the whole sheet on the case's values, most rows of which are missing

def test_sheet_fails_on_missing_rows(tmp_path):
    values = make_run(tmp_path)
    with pytest.raises(generate.SheetError) as error:
        generate.main(values, ROOT / "signoff" / "lepcurve.toml", tmp_path / "runs", tmp_path / "datasheet.rst")
    assert "row model_agreement: no value" in str(error.value)
    assert not (tmp_path / "datasheet.rst").exists()


def test_draft_marks_missing_rows(tmp_path):
    values = make_run(tmp_path)
    target = tmp_path / "datasheet.rst"
    generate.main(values, ROOT / "signoff" / "lepcurve.toml", tmp_path / "runs", target, draft=True)
    text = target.read_text()
    assert text.startswith(".. generated by make datasheet-draft")
    assert "   * - Temperature coefficient, 0.3 V range\n" in text
    assert "     - 14.8\n     - 15.3\n     - 113.8\n" in text
    assert "row model_agreement: no value in values.csv" in text and "**missing**" in text
    assert "   * - ff_rwcs_lv\n     - ff\n     - 1.7\n     - 27\n" in text


def test_logic_table_has_its_own_lines(tmp_path):
    values = make_run(tmp_path)
    target = tmp_path / "datasheet.rst"
    generate.main(values, ROOT / "signoff" / "lepcurve.toml", tmp_path / "runs", target, draft=True)
    text = target.read_text()
    logic = text.split("Trim interface\n--------------\n", 1)[1].split("\nPlots\n-----\n", 1)[0]
    assert "   * - Setup and recovery slack at SCLK 50 MHz\n" in logic
    assert "row ctrl_leakage: no value in values.csv" in logic
    assert "Setup and recovery slack" not in text.split("Trim interface\n", 1)[0]
