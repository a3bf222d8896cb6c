"""Flow report parsing"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Load the flow script, which lives outside any package
spec = importlib.util.spec_from_file_location("kd_decoder_flow", ROOT / "flow" / "kd_decoder.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ANNOTATION = """\
[INFO ORD-0030] Using 1 thread(s).
Found 5 unannotated drivers.
 clkload0/Y
 clkload1/Y
 clkload2/Y
 clkload3/Y
 clkload4/Y
Found 0 partially unannotated drivers.
"""

SLACKS = """\
kd_setup_slack 0.6392248578054065
kd_hold_slack -0.0213
"""

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 40,
    "detailedroute__route__drc_errors__iter:1": 2,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__route__wirelength": 2842,
}


def test_sta_good():
    print("parsing a complete timing log")
    slacks = flow.parse_sta(ANNOTATION + SLACKS)
    assert slacks["setup"] == pytest.approx(0.6392248578054065, abs=1e-12)
    assert slacks["hold"] == pytest.approx(-0.0213, abs=1e-12)


@pytest.mark.parametrize("text", [
    ANNOTATION + "kd_setup_slack 0.6392\n",
    ANNOTATION + "kd_hold_slack 0.1138\n",
    ANNOTATION + SLACKS + "kd_hold_slack 0.5\n",
    SLACKS,
    "",
], ids=["no hold", "no setup", "hold twice", "no annotation report", "empty"])
def test_sta_missing(text):
    print("parsing a timing log with a line missing or doubled")
    with pytest.raises(flow.ReportError):
        flow.parse_sta(text)


@pytest.mark.parametrize("setup", ["0.6x92", "INF", "-INF", "nan", "", "0.63 ns"])
def test_sta_garbled(setup):
    print(f"parsing a setup slack of '{setup}'")
    with pytest.raises(flow.ReportError):
        flow.parse_sta(ANNOTATION + f"kd_setup_slack {setup}\nkd_hold_slack 0.1\n")


@pytest.mark.parametrize("annotation", [
    ANNOTATION.replace(" clkload4/Y", " input5/X"),
    ANNOTATION.replace(" clkload4/Y\n", ""),
    ANNOTATION.replace("Found 0 partially", "Found 2 partially"),
    ANNOTATION.replace("Found 0 partially unannotated drivers.\n", ""),
], ids=["signal net", "count mismatch", "partial", "no partial count"])
def test_sta_unannotated(annotation):
    print("parsing a timing log with nets left without parasitics")
    with pytest.raises(flow.ReportError):
        flow.parse_sta(annotation + SLACKS)


def test_route_good():
    print("parsing route metrics with three violations")
    assert flow.parse_route(json.dumps(ROUTE)) == 3
    assert flow.parse_route(json.dumps(dict(ROUTE, **{flow.ROUTE_KEY: 0}))) == 0


def test_route_missing():
    print("parsing route metrics without the final count")
    metrics = {key: value for key, value in ROUTE.items() if key != flow.ROUTE_KEY}
    with pytest.raises(flow.ReportError):
        flow.parse_route(json.dumps(metrics))


@pytest.mark.parametrize("count", ["3", "three", 2.5, True, -1, None])
def test_route_garbled(count):
    print(f"parsing a violation count of {count!r}")
    with pytest.raises(flow.ReportError):
        flow.parse_route(json.dumps(dict(ROUTE, **{flow.ROUTE_KEY: count})))


@pytest.mark.parametrize("text", ["", '{"detailedroute__route__drc_errors": 0', "[0]"])
def test_route_not_metrics(text):
    print("parsing route metrics that are not a JSON object")
    with pytest.raises(flow.ReportError):
        flow.parse_route(text)


def test_missing_report(tmp_path):
    print("reading a report that the flow did not write")
    with pytest.raises(flow.ReportError):
        flow.read_file(tmp_path / "5_2_route.json")
