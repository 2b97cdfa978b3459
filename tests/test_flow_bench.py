import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import flow_bench  # noqa: E402
from flow_bench import LOGS, BenchError, read_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def place(work, finish=None, route=None):
    logs = work / LOGS
    logs.mkdir(parents=True, exist_ok=True)
    for name, text in (("6_report.json", finish), ("5_2_route.json", route)):
        if text is None:
            shutil.copy(CASES / ("flow_finish.json" if name.startswith("6") else "flow_route.json"), logs / name)
        else:
            (logs / name).write_text(text)
    return work


def slack_key(check, corner=None):
    return f"finish__timing__{check}__ws" + (f"__corner:{corner}" if corner else "")


def finish_with(changes, dropped=()):
    metrics = json.loads((CASES / "flow_finish.json").read_text())
    metrics.update(changes)
    for key in dropped:
        del metrics[key]
    return json.dumps(metrics, indent="\t")


def slacks(check, slow, fast):
    return finish_with({slack_key(check, "slow"): slow, slack_key(check, "fast"): fast, slack_key(check): min(slow, fast)})


# known answers

def test_known_answer(tmp_path):
    figures = read_figures(place(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(2498.55)
    assert figures["hold_slack_ns"] == pytest.approx(0.0933535)
    assert figures["route_violations"] == 3


def test_antenna_count_is_the_last_check(tmp_path):
    route = (CASES / "flow_route.json").read_text().replace('nets": 1', 'nets": 0')
    assert read_figures(place(tmp_path, route=route))["route_violations"] == 2


# worse corner

@pytest.mark.parametrize("check, name", [("setup", "setup_slack_ns"), ("hold", "hold_slack_ns")])
@pytest.mark.parametrize("slow, fast", [(0.5, 0.2), (0.2, 0.5)])
def test_worse_corner_either_order(tmp_path, check, name, slow, fast):
    assert read_figures(place(tmp_path, finish=slacks(check, slow, fast)))[name] == pytest.approx(0.2)


@pytest.mark.parametrize("check, name", [("setup", "setup_slack_ns"), ("hold", "hold_slack_ns")])
def test_negative_slack_stays_negative(tmp_path, check, name):
    figures = read_figures(place(tmp_path, finish=slacks(check, -1.25, 0.3)))
    assert figures[name] == pytest.approx(-1.25)


def test_setup_and_hold_not_swapped(tmp_path):
    finish = finish_with({slack_key("setup", "slow"): 7.0, slack_key("setup", "fast"): 8.0, slack_key("setup"): 7.0,
                          slack_key("hold", "slow"): 0.4, slack_key("hold", "fast"): 0.3, slack_key("hold"): 0.3})
    figures = read_figures(place(tmp_path, finish=finish))
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (pytest.approx(7.0), pytest.approx(0.3))


# unreadable reports

@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_file_fails(tmp_path, name):
    (place(tmp_path) / LOGS / name).unlink()
    with pytest.raises(BenchError, match="cannot read"):
        read_figures(tmp_path)


@pytest.mark.parametrize("key", [slack_key("setup", "slow"), slack_key("setup", "fast"),
                                 slack_key("hold", "fast"), slack_key("hold")])
def test_missing_slack_fails(tmp_path, key):
    with pytest.raises(BenchError, match="has no"):
        read_figures(place(tmp_path, finish=finish_with({}, dropped=[key])))


@pytest.mark.parametrize("key", ["route__drc_errors", "antenna__violating__nets"])
def test_missing_route_count_fails(tmp_path, key):
    route = "".join(line for line in (CASES / "flow_route.json").read_text().splitlines(True)
                    if f'"detailedroute__{key}"' not in line)
    route = route.replace(",\n}", "\n}")
    with pytest.raises(BenchError, match="has no"):
        read_figures(place(tmp_path, route=route))


@pytest.mark.parametrize("value", ["0.0933535", None, True, float("nan"), [0.1], 1e30])
def test_garbled_slack_fails(tmp_path, value):
    finish = finish_with({slack_key("hold", "fast"): value})
    with pytest.raises(BenchError, match="not a number|no path"):
        read_figures(place(tmp_path, finish=finish))


@pytest.mark.parametrize("value", ['"2"', "1.5", "-1"])
def test_garbled_route_count_fails(tmp_path, value):
    route = (CASES / "flow_route.json").read_text().replace('drc_errors": 2', 'drc_errors": ' + value)
    with pytest.raises(BenchError, match="not a number|no count"):
        read_figures(place(tmp_path, route=route))


@pytest.mark.parametrize("text", ["", "{\n\t\"finish__timing__setup__ws\": 2498.55,\n", "[1, 2]"])
def test_not_metrics_fails(tmp_path, text):
    with pytest.raises(BenchError, match="not JSON|no table"):
        read_figures(place(tmp_path, finish=text))


def test_unknown_corner_fails(tmp_path):
    metrics = json.loads((CASES / "flow_finish.json").read_text())
    metrics["finish__timing__hold__ws__corner:typical"] = 0.5
    with pytest.raises(BenchError, match="unknown corner"):
        read_figures(place(tmp_path, finish=json.dumps(metrics)))


def test_corners_against_flow_worst_fails(tmp_path):
    with pytest.raises(BenchError, match="the flow's is"):
        read_figures(place(tmp_path, finish=finish_with({slack_key("setup"): 2499.52})))


# the flow run

def fake_flow(root, body):
    (root / "scripts").mkdir()
    (root / "scripts" / "run_flow.sh").write_text("work=$1\n" + body)


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, f'mkdir -p "$work/{LOGS}"\n'
                        f'cp {CASES}/flow_finish.json "$work/{LOGS}/6_report.json"\n'
                        f'cp {CASES}/flow_route.json "$work/{LOGS}/5_2_route.json"\n')
    monkeypatch.setattr(flow_bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert flow_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["setup_slack_ns", "hold_slack_ns", "route_violations", "cpu_s"]
    assert lines[:3] == ["setup_slack_ns = 2498.5500", "hold_slack_ns = 0.0934", "route_violations = 3"]


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, f'mkdir -p "$work/{LOGS}"\n'
                        f'cp {CASES}/flow_finish.json "$work/{LOGS}/6_report.json"\n'
                        f'cp {CASES}/flow_route.json "$work/{LOGS}/5_2_route.json"\n'
                        'echo "[ERROR DRT-0000] routing stopped"\nexit 2\n')
    monkeypatch.setattr(flow_bench, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert flow_bench.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "exited with 2" in captured.err and "DRT-0000" in captured.err
