import json
import os
import signal
import subprocess
import sys
import time

import pytest

from catra import ngspice

from conftest import unchecked_predictions

LATCH = "sky130_fd_sc_hd__dlxtp_1"
LINES = 200                  # stdout lines read while waiting for the stage to start
POLLS = 3000                 # looks for a running ngspice, 10 ms apart


def as_from_a_terminal():
    # A shell without job control starts its background commands with SIGINT ignored, and Python keeps an ignored
    # SIGINT, so the command is given the default back as a terminal gives it.
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def start(folder, *arguments):
    """The command line in a session of its own, so that SIGINT can go to its whole process group as Ctrl-C does."""
    return subprocess.Popen([sys.executable, "-m", "catra", *arguments], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, start_new_session=True, preexec_fn=as_from_a_terminal)


def wait_for_line(process, starts):
    """The stdout lines up to the first that starts with starts; the command's end or LINES lines fail."""
    seen = []
    for _ in range(LINES):
        line = process.stdout.readline()
        if not line:
            break
        seen.append(line)
        if line.startswith(starts):
            return seen
    process.kill()
    pytest.fail(f"no line starting with {starts!r} among:\n{''.join(seen)}{process.stderr.read()}")


def running_ngspice(session):
    """The pid and run folder of an ngspice in the session, once one runs."""
    for _ in range(POLLS):
        for name in os.listdir("/proc"):
            try:
                if (name.isdigit() and os.getsid(int(name)) == session
                        and open(f"/proc/{name}/comm").read().strip() == "ngspice"):
                    return int(name), os.readlink(f"/proc/{name}/cwd")
            except OSError:
                continue
        time.sleep(0.01)
    pytest.fail(f"no ngspice started in session {session}")


def interrupt(process, seen):
    """SIGINT to the process group; returns stdout and stderr whole."""
    os.killpg(process.pid, signal.SIGINT)
    out, err = process.communicate(timeout=600)
    return "".join(seen) + out, err


def assert_interrupted(process, out, err, cache):
    assert process.returncode == 130, out + err
    assert "Traceback" not in out + err, out + err
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert "interrupted" in lines[0] and f"kept in {cache}" in lines[0], lines[0]


def entries(cache):
    """The job of every cache entry, each read as the next run would read it."""
    return [json.loads(path.read_text())["job"] for path in cache.glob("*.json") if ngspice.read_entry(path)]


@pytest.mark.parametrize("jobs", ["1", "2"])
def test_ctrl_c_during_characterise(sample_views, tmp_path, jobs):
    build, predictions = tmp_path / "run", tmp_path / "predictions"
    predictions.mkdir()
    (predictions / f"{LATCH}.json").write_text(json.dumps(unchecked_predictions(LATCH)))
    process = start(tmp_path, "characterise", "-j", jobs, "--views", str(sample_views), "--tables", str(build / "tables"),
                    "--build", str(build), "--predictions", str(predictions), LATCH)
    seen = wait_for_line(process, f"{LATCH}: pin stage")
    _, folder = running_ngspice(process.pid)
    out, err = interrupt(process, seen)
    assert_interrupted(process, out, err, build / "cache")

    # the deck whose ngspice took the signal is void and left no entry
    assert os.path.basename(folder) not in entries(build / "cache")
    assert not (build / "tables").exists()


def test_ctrl_c_during_equivalence(sample_views, tmp_path):
    build, pending = tmp_path / "run", tmp_path / "pending"
    pending.write_text("")
    process = start(tmp_path, "equivalence", "-j", "2", "--views", str(sample_views), "--models", str(build / "models"),
                    "--build", str(build), "--pending", str(pending), LATCH)
    seen = wait_for_line(process, "equivalence: playback")
    running_ngspice(process.pid)
    out, err = interrupt(process, seen)
    assert_interrupted(process, out, err, build / "cache")
    assert not (build / "models" / f"{LATCH}.json").exists()


def test_ctrl_c_of_a_command_without_decks(tmp_path):
    # a command that runs no deck says only that it was interrupted
    process = subprocess.Popen([sys.executable, "-c", "import sys, catra.cli, signal, os; "
                                "catra.cli.predictions_command = lambda arguments: os.kill(os.getpid(), "
                                "signal.SIGINT); sys.exit(catra.cli.main(['predictions', 'sky130_fd_sc_hd__dlxtp_1']))"],
                               cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=as_from_a_terminal)
    out, err = process.communicate(timeout=600)
    assert process.returncode == 130 and "Traceback" not in out + err
    assert err.strip().splitlines() == ["catra predictions: interrupted"]
