import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run_flow  # noqa: E402


def test_metric_is_read(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__timing__hold__ws": 0.159, "finish__timing__setup__ws": -0.2}))
    assert run_flow.read_metric(path, "finish__timing__hold__ws") == 0.159
    assert run_flow.read_metric(path, "finish__timing__setup__ws") == -0.2


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"other": 1}),
                                  json.dumps({"finish__timing__hold__ws": "0.1"}),
                                  json.dumps({"finish__timing__hold__ws": True})])
def test_missing_or_garbled_metric_fails(tmp_path, text):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    with pytest.raises(SystemExit):
        run_flow.read_metric(path, "finish__timing__hold__ws")


def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_flow.read_metric(tmp_path / "5_2_route.json", "detailedroute__route__drc_errors")


def write_logs(folder, drc, antenna, setup, hold):
    (folder / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}))
    (folder / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))


@pytest.mark.parametrize("setup, hold", [(0.87, 0.16), (0.16, 0.87)])
def test_worst_slack_in_both_orders(tmp_path, setup, hold):
    write_logs(tmp_path, 2, 1, setup, hold)
    assert run_flow.flow_figures(tmp_path) == (3, 0.16)


def test_untimed_design_fails(tmp_path):
    write_logs(tmp_path, 0, 0, 1e30, 1e30)
    with pytest.raises(SystemExit):
        run_flow.flow_figures(tmp_path)
