"""flow/figures.py: reports with known answers, the worst of two corners, reports that must fail."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

# the detailed router's report and log lines, as OpenROAD writes them
DRC_TWO = """violation type: Metal Spacing
\tsrcs: net:bit_idx\\[2\\]
\tbbox = (28.3600, 25.5700) - (28.4500, 25.7400) on Layer met1
violation type: Short
\tsrcs: net:_040_ net:_046_
\tbbox = (31.3650, 31.0450) - (31.6550, 31.1850) on Layer met1
"""


def route_log(*counts):
    lines = [f"[INFO DRT-0199]   Number of violations = {n}." for n in counts]
    return "\n".join(lines + ["[INFO DRT-0198] Complete detail routing."]) + "\n"


def corner_log(setup, hold, antenna_nets=0, antenna_pins=0):
    return (f"worst slack max {setup}\nworst slack min {hold}\n"
            f"[INFO ANT-0002] Found {antenna_nets} net violations.\n"
            f"[INFO ANT-0001] Found {antenna_pins} pin violations.\n"
            "tns max 0.0000\n")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def run(tmp_path, capsys, drc, log, corners):
    argv = ["--drc-report", write(tmp_path, "drc.rpt", drc),
            "--route-log", write(tmp_path, "route.log", log)]
    for name, text in corners:
        argv += ["--corner", f"{name}={write(tmp_path, name + '.log', text)}"]
    code = figures.main(argv)
    out = {}
    for line in capsys.readouterr().out.splitlines():
        key, value = line.split(" = ")
        out[key] = float(value)
    return code, out


def test_known_report(tmp_path, capsys):
    # the last iteration's count is the router's answer; earlier iterations are not
    code, out = run(tmp_path, capsys, DRC_TWO, route_log(10, 4, 2),
                    [("slow", corner_log("9.7678", "0.2892", 1, 3)),
                     ("fast", corner_log("9.9829", "0.1503"))])
    assert code == 0
    assert out["drc_violations"] == 2
    assert out["antenna_violations"] == 1
    assert out["violations"] == 3
    assert out["setup_slack_slow_ns"] == pytest.approx(9.7678)
    assert out["hold_slack_fast_ns"] == pytest.approx(0.1503)


def test_clean_route_reads_zero(tmp_path, capsys):
    # a clean router leaves an empty report; its log still says 0
    code, out = run(tmp_path, capsys, "", route_log(4, 0),
                    [("slow", corner_log("1.0", "2.0")), ("fast", corner_log("3.0", "4.0"))])
    assert code == 0
    assert out["violations"] == 0


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(tmp_path, capsys, order):
    logs = {"slow": corner_log("9.5", "0.40"), "fast": corner_log("12.25", "-0.05")}
    code, out = run(tmp_path, capsys, "", route_log(0), [(name, logs[name]) for name in order])
    assert code == 0
    assert out["setup_slack_ns"] == pytest.approx(9.5)
    assert out["hold_slack_ns"] == pytest.approx(-0.05)
    assert out["setup_slack_fast_ns"] == pytest.approx(12.25)
    assert out["hold_slack_slow_ns"] == pytest.approx(0.40)


def test_missing_report_fails(tmp_path, capsys):
    argv = ["--drc-report", str(tmp_path / "absent.rpt"),
            "--route-log", write(tmp_path, "route.log", route_log(0)),
            "--corner", f"slow={write(tmp_path, 's.log', corner_log('1', '1'))}",
            "--corner", f"fast={write(tmp_path, 'f.log', corner_log('1', '1'))}"]
    assert figures.main(argv) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("drc, log", [
    ("", "[INFO DRT-0198] Complete detail routing.\n"),      # no count
    ("", "[INFO DRT-0199]   Number of violations = 0.\n"),   # routing never ended
    (DRC_TWO, route_log(0)),                                 # report and log disagree
])
def test_garbled_route_fails(tmp_path, capsys, drc, log):
    code, out = run(tmp_path, capsys, drc, log,
                    [("slow", corner_log("1", "1")), ("fast", corner_log("1", "1"))])
    assert code == 1
    assert out == {}


@pytest.mark.parametrize("text", [
    corner_log("INF", "0.3"),                       # nothing timed
    corner_log("9.7", "abc"),                       # not a number
    "worst slack max 9.7\n[INFO ANT-0002] Found 0 net violations.\n"
    "[INFO ANT-0001] Found 0 pin violations.\n",    # hold line missing
    "worst slack max 9.7\nworst slack min 0.2\n",   # antenna check missing
    "",                                             # empty log
])
def test_garbled_corner_fails(tmp_path, capsys, text):
    code, out = run(tmp_path, capsys, "", route_log(0),
                    [("slow", text), ("fast", corner_log("1", "1"))])
    assert code == 1
    assert out == {}


def test_one_corner_is_not_enough(tmp_path, capsys):
    code, out = run(tmp_path, capsys, "", route_log(0), [("slow", corner_log("1", "1"))])
    assert code == 1
    assert out == {}
