"""Parsing of the flow's routing metrics and slack reports."""

import pytest

from lissar import flow


def test_route_violations_read_from_metrics():
    print("reading the routing violation count")
    assert flow.route_violations('{"detailedroute__route__drc_errors": 0}') == 0
    assert flow.route_violations('{"detailedroute__route__drc_errors": 12}') == 12


def test_route_violations_refuse_missing_or_garbled_metrics():
    print("refusing metrics without a count, with a wrong type and not JSON")
    for text in ['{}', '{"detailedroute__route__drc_errors": "0"}', '{"detailedroute__route__drc_errors": true}',
                 'not json', '[]']:
        with pytest.raises(flow.FlowError):
            flow.route_violations(text)


def test_worst_slacks_in_either_order():
    print("reading setup and hold slack")
    assert flow.worst_slacks("worst slack max 18.86\nworst slack min 0.0955\n") == (18.86, 0.0955)
    assert flow.worst_slacks("worst slack min -0.2\nworst slack max 3.5\n") == (3.5, -0.2)


def test_worst_slacks_refuse_missing_or_garbled_reports():
    print("refusing a report without hold slack, a doubled line and a garbled value")
    for report in ["worst slack max 18.86\n", "worst slack max 1\nworst slack max 2\nworst slack min 0\n",
                   "worst slack max abc\nworst slack min 0\n", ""]:
        with pytest.raises(flow.FlowError):
            flow.worst_slacks(report)
