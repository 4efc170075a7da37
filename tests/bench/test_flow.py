import re

import pytest

import flow

SLOW = """corner = slow
unannotated_drivers = 0
unclocked_registers = 0
setup_slack_ns = 0.3120
hold_slack_ns = 0.4410
slew_violations = 0
capacitance_violations = 0
fanout_violations = 0
antenna_violations = 0
cells = 8123
cell_area_um2 = 70123.4
die_width_um = 400.00
die_height_um = 390.00
"""

FAST = (SLOW.replace("corner = slow", "corner = fast")
        .replace("setup_slack_ns = 0.3120", "setup_slack_ns = 2.1000")
        .replace("hold_slack_ns = 0.4410", "hold_slack_ns = 0.0870"))

DRC = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
violation type: Metal Spacing
    srcs: net7 PIN/VPWR
    bbox = ( 30.1, 21.2 ) - ( 30.2, 21.3) on Layer met2
"""


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <categories>
  <category><name>m1.2</name><description>m1.2 : min. m1 spacing : 0.14um</description></category>
 </categories>
 <items>
  <item><category>'m1.2'</category><cell>wk_logic</cell><multiplicity>1</multiplicity>
   <values><value>edge-pair: (1,2;3,4)/(5,6;7,8)</value></values></item>
  <item><category>'m1.2'</category><cell>wk_logic</cell><multiplicity>2</multiplicity>
   <values><value>edge-pair: (9,2;3,4)/(5,6;7,8)</value></values></item>
 </items>
</report-database>
"""
CLEAN_LYRDB = re.sub(r"<items>.*</items>", "<items>\n </items>", LYRDB, flags=re.S)


def figures(slow=SLOW, fast=FAST, drc=DRC, lyrdb=CLEAN_LYRDB):
    return flow.combine(flow.read_corner(slow, "slow", "slow"), flow.read_corner(fast, "fast", "fast"),
                        flow.count_drc(drc, "drc"), flow.count_klayout_drc(lyrdb, "lyrdb"))


def test_known_answer():
    result = figures()
    assert result["setup_slack_ns"] == pytest.approx(0.312)
    assert result["hold_slack_ns"] == pytest.approx(0.087)
    assert result["drc_violations"] == 2
    assert result["violations"] == 2


def test_clean_router_report_is_zero():
    assert flow.count_drc("", "drc") == 0
    assert figures(drc="")["violations"] == 0


def test_klayout_markers_count_with_their_multiplicity():
    assert flow.count_klayout_drc(CLEAN_LYRDB, "lyrdb") == 0
    result = figures(drc="", lyrdb=LYRDB)
    assert (result["klayout_drc_violations"], result["drc_violations"], result["violations"]) == (3, 3, 3)


@pytest.mark.parametrize("text", [
    "",
    LYRDB[:300],
    "<report-database><categories/></report-database>",
    "<html><items/><categories/></html>",
    LYRDB.replace("<multiplicity>2</multiplicity>", "<multiplicity>two</multiplicity>"),
])
def test_garbled_klayout_report_fails(text):
    with pytest.raises(flow.BenchError):
        flow.count_klayout_drc(text, "lyrdb")


@pytest.mark.parametrize("name", ["slew_violations", "capacitance_violations", "fanout_violations",
                                  "antenna_violations"])
@pytest.mark.parametrize("order", ["slow worse", "fast worse"])
def test_electrical_count_takes_the_worse_corner(name, order):
    worse, better = f"{name} = 3", f"{name} = 1"
    slow = SLOW.replace(f"{name} = 0", worse if order == "slow worse" else better)
    fast = FAST.replace(f"{name} = 0", better if order == "slow worse" else worse)
    result = figures(slow, fast, "")
    assert result[name] == 3
    assert result["violations"] == 3


def test_slack_comes_from_its_own_corner():
    # the fast report's setup and the slow report's hold never enter
    result = figures(SLOW.replace("hold_slack_ns = 0.4410", "hold_slack_ns = -1.0000"),
                     FAST.replace("setup_slack_ns = 2.1000", "setup_slack_ns = -1.0000"))
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == (pytest.approx(0.312), pytest.approx(0.087))


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("setup_slack_ns = 0.3120\n", ""),
    SLOW.replace("0.3120", "nan"),
    SLOW.replace("0.3120", "INF"),
    SLOW.replace("antenna_violations = 0", "antenna_violations = none"),
    SLOW + "setup_slack_ns = 0.5000\n",
    SLOW.replace("unannotated_drivers = 0", "unannotated_drivers = 4"),
    SLOW.replace("unclocked_registers = 0", "unclocked_registers = 923"),
    SLOW.replace("corner = slow", "corner = fast"),
    SLOW.replace("corner = slow\n", ""),
    "Error: read_db failed\n",
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(flow.BenchError):
        flow.read_corner(text, "slow", "slow")


@pytest.mark.parametrize("text", [None, "[ERROR DRT-0000] cannot write the report\n"])
def test_missing_or_unread_router_report_fails(text):
    with pytest.raises(flow.BenchError):
        flow.count_drc(text, "drc")


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read_text(str(tmp_path / "signoff_slow.txt"))
