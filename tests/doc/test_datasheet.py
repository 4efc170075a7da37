import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
CORNERS = ["tt", "ss", "ff"]


def excerpt():
    return datasheet.read_values(os.path.join(CASES, "values_excerpt.csv"), CORNERS)


def test_excerpt_gives_the_table_cells():
    values = excerpt()
    assert datasheet.row_cells(values["eye_height"], CORNERS) == {"tt": "321.3", "ss": "377.1", "ff": "269.1"}
    assert datasheet.row_cells(values["energy"], CORNERS) == {"tt": "7.825", "ss": "n/a", "ff": "n/a"}
    assert datasheet.row_cells(values["ring_startup"], CORNERS) == {"tt": "0", "ss": "0", "ff": "0"}


def test_rates_are_listed_in_rate_order_whatever_the_file_order():
    cells = datasheet.row_cells(excerpt()["freq_error"], CORNERS)
    assert cells == {"tt": "370 / 520 / 459", "ss": "457 / 390 / 453", "ff": "n/a"}


def test_two_figures_at_one_corner_are_a_range_low_first():
    cells = datasheet.row_cells(excerpt()["sampler_offset"], CORNERS)
    assert cells["tt"] == "-16.13 .. 17.08"
    assert cells["ss"] == "n/a"


def test_where_is_split_into_corner_rate_and_note():
    values = excerpt()
    rates = sorted(v.rate for v in values["freq_error"] if v.corner == "tt")
    assert rates == [5e8, 8e8, 1.25e9]
    assert {v.note for v in values["sampler_offset"]} == {"3sigma of 30 samples"}
    assert values["eye_height"][0].unit == "mVppd"


@pytest.mark.parametrize("name", ["value_not_a_number.csv", "header_wrong.csv", "corner_unknown.csv",
                                  "field_missing.csv", "no_figures.csv", "unit_changes.csv",
                                  "value_nan.csv", "rate_garbled.csv", "empty.csv"])
def test_a_garbled_values_csv_fails(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(os.path.join(CASES, name), CORNERS)


def test_a_missing_values_csv_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.read_values(str(tmp_path / "values.csv"), CORNERS)


def test_no_last_run_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    assert datasheet.main(["--run", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()
    assert "no last run" in capsys.readouterr().err


def test_bounds():
    assert datasheet.bound_text({"name": "a", "max": 0, "unit": "bits"}) == "≤ 0 bits"
    assert datasheet.bound_text({"name": "b", "min": 127, "unit": "bits"}) == "≥ 127 bits"
    assert datasheet.bound_text({"name": "c", "min": 0.75, "max": 1.25, "unit": "x"}) == "0.75 .. 1.25 x"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bound_text({"name": "d", "unit": "x"})


def report(items, notes=()):
    return {"name": "wavkeel", "items": {i["name"]: i for i in items}, "notes": list(notes)}


def test_an_unmet_row_carries_its_pending_reason():
    values = excerpt()
    row = {"name": "ring_startup", "bench": "startup"}
    r = report([{"name": "ring_startup", "status": "fail", "text": "0 flag", "pending": "stale"}])
    pending = {"wavkeel:spec:ring_startup": "the DACs take 2 to 3 us"}
    assert datasheet.row_status(row, r, values, pending) == ("unmet", "the DACs take 2 to 3 us")
    assert datasheet.row_status(row, r, values, {}) == ("unmet", "stale")


def test_a_met_row_and_a_stretch_row():
    values = excerpt()
    r = report([{"name": "eye_height", "status": "pass", "text": ""}],
               ["stretch row freq_error, met on the schematic: 520 ppm"])
    assert datasheet.row_status({"name": "eye_height", "bench": "lane"}, r, values, {}) == ("met", "")
    assert datasheet.row_status({"name": "freq_error", "bench": "model"}, r, values, {})[0] == "met (stretch)"


def test_a_parallel_part_absent_is_not_in_this_run_but_any_other_row_fails():
    values = excerpt()
    r = report([{"name": "rate_sweep", "status": "fail", "text": "no bench"},
                {"name": "latency", "status": "fail", "text": "no bench"}])
    pending = {"wavkeel:spec:rate_sweep": "the sweep is not built yet"}
    status = datasheet.row_status({"name": "rate_sweep", "bench": "sweep"}, r, values, pending)
    assert status == ("not in this run", "the sweep is not built yet")
    with pytest.raises(datasheet.DatasheetError, match="latency"):
        datasheet.row_status({"name": "latency", "bench": "lane"}, r, values, pending)


def test_a_row_the_report_does_not_judge_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_status({"name": "eye_height", "bench": "lane"}, report([]), excerpt(), {})


def test_macro_buses_are_collapsed_in_order():
    pins = datasheet.macro_pins(os.path.join(ROOT, "spice", "wavkeel_rx.sp"))
    assert pins[:5] == ["vdd", "vss", "rxp", "rxn", "iref"]
    assert "fcode[6:0]" in pins and "fc_up[3:0]" in pins
    assert pins.index("fcode[6:0]") < pins.index("icode[6:0]") < pins.index("dout[7:0]")


def test_pending_needs_a_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nwavkeel:spec:a  the reason\n")
    assert datasheet.read_pending(str(path)) == {"wavkeel:spec:a": "the reason"}
    path.write_text("wavkeel:spec:a\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(str(path))


def crossed_sheet(status):
    """A sheet with the crossed configuration's ring rows alone, every row judged `status`."""
    sheet = object.__new__(datasheet.Sheet)
    sheet.cross_config = datasheet.read_config(datasheet.CROSSED_CONFIG)
    figures = {"crossed_reach_lane": ("tt_cold_1v71", 612.0), "crossed_ring_highest": ("ss_cold_1v71", 640.0),
               "crossed_ring_lowest": ("ff_hot_1v89", 240.0)}
    sheet.cross_values = {name: [datasheet.Value(corner, None, "", value, "MHz", "")]
                          for name, (corner, value) in figures.items()}
    sheet.cross_report = {"name": "wk_crossed", "notes": [],
                          "items": {name: {"name": name, "status": status, "text": ""} for name in figures}}
    sheet.pending = {}
    return sheet


def test_the_crossed_range_gives_the_floor_and_reach():
    floor, reach, short = crossed_sheet("pass").crossed_range()
    assert (floor, reach) == (0.48, 1.224)
    assert short == ""


def test_a_crossed_row_unmet_names_where_the_rate_is_not_received():
    _, _, short = crossed_sheet("fail").crossed_range()
    assert "at tt_cold_1v71 the ring reaches 612 MHz at code 127, under the 625 MHz that 1.25 Gb/s needs" in short
    assert "at ss_cold_1v71 the ring reaches 640 MHz at code 127, under the 660 MHz limit" in short
    assert "at ff_hot_1v89 the ring runs at 240 MHz at code 0, above the 237 MHz limit" in short
    assert short.count("signoff/pending wk_crossed:spec:") == 3


def test_a_crossed_corner_name_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncrossed_ring_lowest,ff_hot_1v89,229.094,MHz,schematic\n")
    values = datasheet.read_values(str(path), ["tt_cold_1v71", "ss_cold_1v71", "ff_hot_1v89"])
    assert values["crossed_ring_lowest"][0].corner == "ff_hot_1v89"
