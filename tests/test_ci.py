import json
import os
import time

import pytest

from elmpac import ci


def report(tmp_path, verdict="OPEN"):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": verdict}))
    return path


PASS_LOG = "signoff 1.6c: x\nPASS  drc\nSIGNOFF PASS x (signed off)\n"
OPEN_LOG = "signoff 1.6c: x\nFAIL  spec\nSIGNOFF OPEN x (not signed off): 4 passed; open: spec\n"


def test_pass_and_open_count(tmp_path):
    assert ci.judge(0, PASS_LOG, report(tmp_path, "PASS"))[0]
    assert ci.judge(0, OPEN_LOG, report(tmp_path, "OPEN"))[0]


def test_killed_run_fails(tmp_path):
    ok, reason = ci.judge(-9, "signoff 1.6c: x\nPASS  drc\n", report(tmp_path))
    assert not ok and "signal 9" in reason


def test_exit_one_fails(tmp_path):
    assert not ci.judge(1, "SIGNOFF FAIL x\n", report(tmp_path, "FAIL"))[0]


def test_partial_fails(tmp_path):
    ok, reason = ci.judge(0, "SIGNOFF PARTIAL x (not signed off)\n", report(tmp_path, "PARTIAL"))
    assert not ok and "PARTIAL" in reason


@pytest.mark.parametrize("log", ["", "\n\n", "   \n"])
def test_empty_log_fails(tmp_path, log):
    ok, reason = ci.judge(0, log, report(tmp_path))
    assert not ok and "empty" in reason


def test_missing_report_fails(tmp_path):
    ok, reason = ci.judge(0, OPEN_LOG, tmp_path / "report.json")
    assert not ok and "missing" in reason


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{verdict: ")
    assert not ci.judge(0, OPEN_LOG, path)[0]


@pytest.mark.parametrize("log, verdict", [(PASS_LOG, "OPEN"), (OPEN_LOG, "PASS"), (OPEN_LOG, "FAIL")])
def test_report_of_another_verdict_fails(tmp_path, log, verdict):
    ok, reason = ci.judge(0, log, report(tmp_path, verdict))
    assert not ok and f"says {verdict!r}" in reason


def test_stale_report_fails(tmp_path):
    path = report(tmp_path)
    old = time.time() - 100
    os.utime(path, (old, old))
    ok, reason = ci.judge(0, OPEN_LOG, path, started=old + 50)
    assert not ok and "older" in reason


@pytest.mark.parametrize("last", ["SIGNOFF PASSED x", "SIGNOFF OPENED", " SIGNOFF PASS x", "signoff pass x",
                                  "SIGNOFF ERROR x", "SIGNOFF OPEN x\nmore output"])
def test_last_line_must_be_the_verdict(tmp_path, last):
    assert not ci.judge(0, "PASS  drc\n" + last + "\n", report(tmp_path))[0]


def fake_signoff(tmp_path, body):
    script = tmp_path / "fake_signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return str(script)


def config(tmp_path):
    path = tmp_path / "demo.toml"
    path.write_text('include = "x.limits.toml"\n')
    return str(path)


def run_main(tmp_path, monkeypatch, body, *extra):
    monkeypatch.chdir(tmp_path)
    command = fake_signoff(tmp_path, body)
    return ci.main(["--signoff", command, "--logs", str(tmp_path / "logs"), *extra, config(tmp_path)])


def test_run_of_a_killed_signoff_fails(tmp_path, monkeypatch):
    body = "echo 'signoff 1.6c: demo'\nkill -9 $$\n"
    assert run_main(tmp_path, monkeypatch, body) == 1


def test_run_that_passes(tmp_path, monkeypatch):
    body = ("mkdir -p build/signoff/demo\necho '{\"verdict\": \"OPEN\"}' > build/signoff/demo/report.json\n"
            "echo 'SIGNOFF OPEN demo (not signed off)'\n")
    assert run_main(tmp_path, monkeypatch, body) == 0
    assert (tmp_path / "logs" / "demo.log").read_text().endswith("SIGNOFF OPEN demo (not signed off)\n")


def test_run_without_report_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, "echo 'SIGNOFF PASS demo'\n") == 1


def test_run_of_a_partial_signoff_fails(tmp_path, monkeypatch):
    body = ("mkdir -p build/signoff/demo\necho '{\"verdict\": \"PARTIAL\"}' > build/signoff/demo/report.json\n"
            "echo 'SIGNOFF PARTIAL demo'\n")
    assert run_main(tmp_path, monkeypatch, body) == 1


def test_missing_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    command = fake_signoff(tmp_path, "echo 'SIGNOFF PASS demo'\n")
    assert ci.main(["--signoff", command, str(tmp_path / "absent.toml")]) == 1


@pytest.mark.parametrize("text", ['include = "x.limits.toml\n', "[library\n", "\x00\xff", 'name = 3\n'])
def test_garbled_configuration_fails(tmp_path, monkeypatch, text):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="garbled.toml"):
        ci.config_name(path)
    body = ("mkdir -p build/signoff/garbled\necho '{\"verdict\": \"PASS\"}' > build/signoff/garbled/report.json\n"
            "echo 'SIGNOFF PASS garbled'\n")
    assert ci.main(["--signoff", fake_signoff(tmp_path, body), "--logs", str(tmp_path / "logs"), str(path)]) == 1


def test_configuration_name_key(tmp_path):
    path = tmp_path / "file.toml"
    path.write_text('name = "other"\n')
    assert ci.config_name(path) == "other"
    path.write_text('name = "x-$variant"\n')
    with pytest.raises(ValueError):
        ci.config_name(path)


def test_report_age_limit(tmp_path):
    path = report(tmp_path)
    written = path.stat().st_mtime
    assert ci.judge(0, OPEN_LOG, path, started=written + 0.5)[0]
    assert not ci.judge(0, OPEN_LOG, path, started=written + 1.5)[0]


@pytest.mark.parametrize("order", [("good", "killed"), ("killed", "good")])
def test_one_failing_run_fails_the_step_in_either_order(tmp_path, monkeypatch, order):
    monkeypatch.chdir(tmp_path)
    script = tmp_path / "fake_signoff"
    script.write_text(
        "#!/bin/sh\n"
        "case \"$2\" in\n"
        "*good.toml)\n"
        "    mkdir -p build/signoff/good\n"
        "    echo '{\"verdict\": \"PASS\"}' > build/signoff/good/report.json\n"
        "    echo 'SIGNOFF PASS good' ;;\n"
        "*killed.toml)\n"
        "    echo 'signoff 1.6c: killed'\n"
        "    kill -9 $$ ;;\n"
        "esac\n")
    script.chmod(0o755)
    configs = []
    for name in order:
        path = tmp_path / f"{name}.toml"
        path.write_text('include = "x.limits.toml"\n')
        configs.append(str(path))
    assert ci.main(["--signoff", str(script), "--logs", str(tmp_path / "logs"), *configs]) == 1
    assert ci.main(["--signoff", str(script), "--logs", str(tmp_path / "logs"), configs[order.index("good")]]) == 0
