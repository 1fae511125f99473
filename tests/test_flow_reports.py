import json

import pytest

from glostack import flow_reports
from glostack.flow_reports import ReportError

from conftest import CASES


def metrics(folder, **values):
    path = folder / "5_2_route.json"
    path.write_text(json.dumps(values))
    return path


def test_klayout_markers_are_counted():
    assert flow_reports.klayout_drc(CASES / "drc_two_markers.lyrdb") == 2


def test_clean_klayout_report(tmp_path):
    clean = tmp_path / "clean.lyrdb"
    text = (CASES / "drc_two_markers.lyrdb").read_text()
    clean.write_text(text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n")
    assert flow_reports.klayout_drc(clean) == 0


def test_klayout_report_missing_or_garbled(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        flow_reports.klayout_drc(tmp_path / "6_drc.lyrdb")
    cut = tmp_path / "cut.lyrdb"
    cut.write_text((CASES / "drc_two_markers.lyrdb").read_text()[:400])
    with pytest.raises(ReportError):
        flow_reports.klayout_drc(cut)
    no_items = tmp_path / "no_items.lyrdb"
    no_items.write_text("<report-database><categories/></report-database>")
    with pytest.raises(ReportError, match="no items"):
        flow_reports.klayout_drc(no_items)


def test_route_drc_takes_the_larger_of_report_and_metric(tmp_path):
    report = CASES / "route_drc_three.rpt"
    assert flow_reports.route_drc(report, metrics(tmp_path, detailedroute__route__drc_errors=0)) == 3
    assert flow_reports.route_drc(report, metrics(tmp_path, detailedroute__route__drc_errors=7)) == 7
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert flow_reports.route_drc(empty, metrics(tmp_path, detailedroute__route__drc_errors=0)) == 0


def test_route_drc_missing_inputs(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        flow_reports.route_drc(tmp_path / "5_route_drc.rpt",
                               metrics(tmp_path, detailedroute__route__drc_errors=0))
    with pytest.raises(ReportError, match="no count"):
        flow_reports.route_drc(CASES / "route_drc_three.rpt", metrics(tmp_path, other=1))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(ReportError, match="not JSON"):
        flow_reports.route_drc(CASES / "route_drc_three.rpt", garbled)


def test_antenna_count_and_missing_log(tmp_path):
    log = tmp_path / "drt_antennas.log"
    log.write_text("")
    path = metrics(tmp_path, detailedroute__antenna__violating__nets=4)
    assert flow_reports.antenna(log, path) == 4
    with pytest.raises(ReportError, match="missing"):
        flow_reports.antenna(tmp_path / "none.log", path)
    with pytest.raises(ReportError, match="no count"):
        flow_reports.antenna(log, metrics(tmp_path, detailedroute__antenna__violating__nets=-1))


@pytest.mark.parametrize("setup, hold, worst", [(393.2867, 0.2731, 0.2731),
                                                (0.2731, 393.2867, 0.2731),
                                                (-1.5, 0.4, -1.5),
                                                (0.4, -1.5, -1.5)])
def test_worst_slack_picks_the_smaller(setup, hold, worst):
    text = f"worst slack max {setup}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
    assert flow_reports.worst_slack(text) == worst


@pytest.mark.parametrize("text", ["setup_slack_ns = 1.0\n",
                                  "hold_slack_ns = 1.0\n",
                                  "setup_slack_ns = 1.0\nhold_slack_ns = n/a\n",
                                  "setup_slack_ns = 1e30\nhold_slack_ns = 1.0\n",
                                  "setup_slack_ns = 1.0\nhold_slack_ns = nan\n"])
def test_worst_slack_missing_or_garbled(text):
    with pytest.raises(ReportError):
        flow_reports.worst_slack(text)

