import json

import pytest

from efidel import cli, report

NOMINAL, LOW = "typ_1p20V_25C", "typ_0p90V_25C"
PS = 1e-12


def _arc(when, scale):
    table = [[10 * PS * scale, 20 * PS * scale], [30 * PS * scale, 40 * PS * scale]]
    return {"related": "A", "pin": "Y", "when": when, "sense": "negative_unate", "cell_rise": table,
            "rise_transition": [[value / 2 for value in row] for row in table], "cell_fall": table,
            "fall_transition": table}


def _channel(corner, when, instance="exp", unseen=0.5, floor=0.2, steady=(20, 40)):
    state = f"@{when}" if when else ""
    return {"name": f"{instance}/{corner}/inv/A-Y{state}", "instance": instance, "cell": "inv", "related": "A",
            "pin": "Y", "when": when, "unseen_ratio": unseen, "fitted_ratio": 0.3, "floor": floor,
            "smallest_pulse": {"high": {"ratio": 0.6, "ngspice": 31.5 * PS}, "low": {"ratio": 0.7, "ngspice": 28.25 * PS}},
            "first_edge_shift": {"high": {"ratio": 0.8}, "low": {"ratio": 1.1}},
            "steady": {"rise": steady[0] * PS, "fall": steady[1] * PS},
            "history_error": {"rise": 0.5 * PS, "fall": -1.25 * PS}}


def _write(root, corner, arcs, channels):
    for kind, data in (("char", {"cell": "inv", "slews": [18.6 * PS, 500 * PS], "loads": [1e-15, 2e-14], "arcs": arcs}),
                       ("channels", {"cell": "inv", "channels": channels})):
        (root / kind / corner).mkdir(parents=True, exist_ok=True)
        (root / kind / corner / "inv.json").write_text(json.dumps(data))


def _pair(tmp_path, nominal=None, low=None):
    _write(tmp_path, NOMINAL, [_arc("", 1.0)], nominal if nominal is not None else [_channel(NOMINAL, "")])
    _write(tmp_path, LOW, [_arc("", 2.0)], low if low is not None else [_channel(LOW, "")])
    return tmp_path


def _report(root):
    runs = {NOMINAL: "a nominal test run", LOW: "a low test run"}
    return report.write_corners(root, [NOMINAL, LOW], root / "corners.md", runs).read_text()


def test_a_doubled_delay_and_the_steady_ratio_by_hand(tmp_path):
    nominal = [_channel(NOMINAL, "B", steady=(20, 40)), _channel(NOMINAL, "!B", steady=(10, 10)),
               _channel(NOMINAL, "B", instance="free", steady=(20, 40))]
    low = [_channel(LOW, "B", steady=(30, 100)), _channel(LOW, "!B", steady=(20, 30)),
           _channel(LOW, "B", instance="free", steady=(30, 100))]
    text = _report(_pair(tmp_path, nominal, low))
    assert f"- {NOMINAL}: made by a nominal test run." in text
    assert f"| {NOMINAL} | 2 x 2 | 18.6 to 500.0 | 1.0 to 20.0 |" in text

    # rise at [0][0] and [last][last] of each corner, then the delay and transition ratios
    assert "| A->Y | - | negative_unate | rise | 10.00 | 40.00 | 5.00 | 20.00 | 20.00 | 80.00 | 10.00 | 40.00 | 2.00 | 2.00 |" in text

    # (30/20 + 100/40 + 20/10 + 30/10) / 4 over the two arc states, the free entry counted once
    assert f"- The steady delay of inv at {LOW} is 2.25 times that at {NOMINAL}" in text
    assert "the mean over both edges of its 2 arc states." in text
    assert "| 0.50 | 0.30 | 0.60, 0.70 | 1.10 | 0.20 | 20.00, 40.00 | 31.50, 28.25 | -1.25 |" in text


@pytest.mark.parametrize("nominal, low", [([_channel(NOMINAL, ""), _channel(NOMINAL, "B")], [_channel(LOW, "")]),
                                          ([_channel(NOMINAL, "")], [_channel(LOW, ""), _channel(LOW, "", "free")])])
def test_a_channel_at_one_corner_only_fails(tmp_path, nominal, low):
    with pytest.raises(ValueError, match="is at typ_.* but not at typ_"):
        _report(_pair(tmp_path, nominal, low))


def test_a_missing_or_garbled_record_fails(tmp_path):
    root = _pair(tmp_path)
    (root / "channels" / LOW / "inv.json").unlink()
    with pytest.raises(ValueError, match="no channels record of inv at typ_0p90V_25C"):
        _report(root)
    (root / "channels" / LOW / "inv.json").write_text("{garbled")
    with pytest.raises(ValueError, match="cannot read"):
        _report(root)


def test_a_corner_without_records_fails(tmp_path):
    _write(tmp_path, NOMINAL, [_arc("", 1.0)], [_channel(NOMINAL, "")])
    with pytest.raises(ValueError, match=f"no records of {LOW}"):
        _report(tmp_path)


@pytest.mark.parametrize("ratios", [[0.4, 3.0, 1.0, 2.0], [2.0, 1.0, 3.0, 0.4]])
def test_the_median_does_not_depend_on_the_order(tmp_path, ratios):
    states = ["B", "!B", "C", "!C"]
    nominal = [_channel(NOMINAL, when, unseen=ratio, floor=ratio) for when, ratio in zip(states, ratios)]
    low = [_channel(LOW, when, unseen=2.5) for when in states]
    text = _report(_pair(tmp_path, nominal, low))
    assert (f"- The exp channel has a higher unseen ratio at {LOW} than at {NOMINAL} on 3 of 4 arc states. "
            f"Its median unseen ratio is 1.50 at {NOMINAL} and 2.50 at {LOW}, and the floor is above 1 on 2 of them "
            f"at {NOMINAL} and on 0 at {LOW}.") in text


def test_the_cli_takes_one_corner_or_two(tmp_path, capsys):
    with pytest.raises(SystemExit):
        cli.main(["report", "--corner", NOMINAL, "--corners", NOMINAL, LOW, "--out", str(tmp_path / "r.md")])
    assert "not allowed with argument" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["report", "--out", str(tmp_path / "r.md")])
