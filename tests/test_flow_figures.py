# ------------------------------------------------------------------------------
# test_flow_figures.py  Slack and violations from the flow's reports
# ------------------------------------------------------------------------------

import json

import pytest

from flow.figures import ReportError, figures, main

ROUTE = {
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
}
FINISH = {
    "finish__timing__setup__ws": 0.3723,
    "finish__timing__hold__ws": 0.113,
    "finish__timing__drv__max_slew": 0,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout": 0,
}
SLACK = {
    "setup_slack_slow_ns": 0.3723,
    "hold_slack_slow_ns": 0.2077,
    "setup_slack_fast_ns": 0.8882,
    "hold_slack_fast_ns": 0.113,
    "port_setup_slack_slow_ns": 0.4012,
    "port_hold_slack_slow_ns": 0.2211,
    "port_setup_slack_fast_ns": 0.9314,
    "port_hold_slack_fast_ns": 0.1502,
}


RULES = {
    "M1.b": "Min. Metal1 space or notch = 0.18",
    "Gat.a": "Min. GatPoly width = 0.13",
    "M1.j/k": "Global Metal1 density [%] = 35.0 .. 60.0",
    "AFil.g2/g3": "Activ coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 65.00",
}


def lyrdb(markers):
    categories = "".join(f"<category><name>{name}</name><description>{text}</description>"
                         "<categories/></category>" for name, text in RULES.items())
    items = "".join(f"<item><category>'{name}'</category><cell>maelin_logic</cell>"
                    "<values>\n<value>polygon: (0,0;0,1;1,1;1,0)</value>\n</values></item>"
                    for name in markers)
    return (f"<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>"
            f"<categories>{categories}</categories><items>{items}</items></report-database>\n")


def write_run(folder, route=None, finish=None, slack=None, markers=(), drc=None):
    logs = folder / "logs"
    reports = folder / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps(ROUTE if route is None else route))
    (logs / "6_report.json").write_text(json.dumps(FINISH if finish is None else finish))
    (reports / "6_drc.lyrdb").write_text(lyrdb(markers))
    if drc != "missing":
        (reports / "6_drc_count.rpt").write_text((drc or str(len(markers))) + "\n")
    lines = [f"{name} {value}" for name, value in (SLACK if slack is None else slack).items()]
    (folder / "slack.log").write_text("OpenROAD\n" + "\n".join(lines) + "\n")
    return logs, reports, folder / "slack.log"


def test_clean_run(tmp_path):
    result = figures(*write_run(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(0.3723)
    assert result["hold_slack_ns"] == pytest.approx(0.113)
    assert result["violations"] == 0


def test_counts_add_up(tmp_path):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3,
                           "detailedroute__antenna__violating__pins": 2})
    finish = dict(FINISH, **{"finish__timing__drv__max_fanout": 5})
    markers = ["M1.b", "M1.j/k", "Gat.a", "M1.b"]
    result = figures(*write_run(tmp_path, route=route, finish=finish, markers=markers))
    assert result["violations_drc_route"] == 3
    assert result["violations_antenna_pins"] == 2
    assert result["violations_fanout"] == 5
    assert result["violations_drc_klayout"] == 3
    assert result["violations"] == 13


def test_density_markers_apart(tmp_path):
    result = figures(*write_run(tmp_path, markers=["M1.j/k", "AFil.g2/g3"]))
    assert result["drc_density_markers"] == 2
    assert result["violations_drc_klayout"] == 0
    assert result["violations"] == 0


def test_unknown_rule(tmp_path):
    with pytest.raises(ReportError, match="unknown rule"):
        figures(*write_run(tmp_path, markers=["M9.z"]))


def test_markers_against_flow_count(tmp_path):
    with pytest.raises(ReportError, match="counted by the flow"):
        figures(*write_run(tmp_path, markers=["M1.b"], drc="0"))


def test_garbled_drc_database(tmp_path):
    logs, reports, slack = write_run(tmp_path)
    (reports / "6_drc.lyrdb").write_text("<report-database><items>")
    with pytest.raises(ReportError):
        figures(logs, reports, slack)


@pytest.mark.parametrize("slow, fast", [(-0.20, 0.05), (0.05, -0.20)])
def test_worst_corner_either_way(tmp_path, slow, fast):
    slack = dict(SLACK, hold_slack_slow_ns=slow, hold_slack_fast_ns=fast)
    finish = dict(FINISH, finish__timing__hold__ws=-0.20)
    result = figures(*write_run(tmp_path, finish=finish, slack=slack))
    assert result["hold_slack_ns"] == pytest.approx(-0.20)


def test_flow_slack_against_corners(tmp_path):
    finish = dict(FINISH, finish__timing__setup__ws=0.8882)
    with pytest.raises(ReportError, match="setup slack"):
        figures(*write_run(tmp_path, finish=finish))


@pytest.mark.parametrize("key", sorted(ROUTE))
def test_missing_route_key(tmp_path, key):
    route = {name: value for name, value in ROUTE.items() if name != key}
    with pytest.raises(ReportError, match=key):
        figures(*write_run(tmp_path, route=route))


def test_missing_drc_count(tmp_path):
    with pytest.raises(ReportError, match="6_drc_count"):
        figures(*write_run(tmp_path, drc="missing"))


@pytest.mark.parametrize("text", [" ", "seven", "-1", "2.5"])
def test_garbled_drc_count(tmp_path, text):
    with pytest.raises(ReportError):
        figures(*write_run(tmp_path, drc=text))


@pytest.mark.parametrize("value", [-1, 1.5, None, "0"])
def test_bad_count(tmp_path, value):
    finish = dict(FINISH, finish__timing__drv__max_slew=value)
    with pytest.raises(ReportError, match="max_slew"):
        figures(*write_run(tmp_path, finish=finish))


def test_missing_corner_line(tmp_path):
    slack = {name: value for name, value in SLACK.items() if name != "hold_slack_fast_ns"}
    with pytest.raises(ReportError, match="hold_slack_fast_ns"):
        figures(*write_run(tmp_path, slack=slack))


def test_garbled_metrics(tmp_path):
    logs, reports, slack = write_run(tmp_path)
    (logs / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(ReportError):
        figures(logs, reports, slack)


def test_missing_report_fails_the_command(tmp_path, capsys):
    logs, reports, slack = write_run(tmp_path)
    (logs / "5_2_route.json").unlink()
    assert main(["--metrics", str(logs), "--reports", str(reports), "--slack", str(slack)]) == 1
    assert "violations" not in capsys.readouterr().out
