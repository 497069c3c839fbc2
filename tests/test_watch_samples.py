import importlib.util
import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("watch_samples", ROOT / "benches" / "watch_samples.py")
watch_samples = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(watch_samples)


def sample(folder, number, age=0.0):
    log = folder / f"typical_sample_{number}" / "post.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("pass = 1\n")
    if age:
        os.utime(log, (time.time() - age, time.time() - age))


def test_finished_counts_only_new_logs(tmp_path):
    sample(tmp_path, 1, age=600)
    sample(tmp_path, 2)
    (tmp_path / "typical_sample_3").mkdir()
    (tmp_path / "typical").mkdir()
    (tmp_path / "typical" / "post.log").write_text("")
    assert watch_samples.finished(tmp_path, time.time() - 60) == 1


class Events:
    # progress text and the command's bytes in the order they were written
    def __init__(self):
        self.lines = []

    def write(self, data):
        text = data.decode() if isinstance(data, bytes) else data
        self.lines += [line for line in text.splitlines() if line]

    def flush(self):
        pass


def test_progress_then_the_command_output_then_status(tmp_path):
    script = ("import pathlib, sys, time\n"
              "for number in (1, 2):\n"
              "    time.sleep(0.3)\n"
              f"    folder = pathlib.Path({str(tmp_path)!r}) / f'typical_sample_{{number}}'\n"
              "    folder.mkdir()\n"
              "    (folder / 'post.log').write_text('pass = 1')\n"
              "print('row mismatch_yield, missed', flush=True)\n"
              "sys.exit(3)\n")
    events = Events()
    status = watch_samples.watch(tmp_path, 2, "mc at ss, 3.3 V, 125 C", [sys.executable, "-c", script],
                                 poll=0.05, stream=events, output=events)
    assert status == 3
    assert events.lines[0].startswith("mc at ss, 3.3 V, 125 C: 1 of 2 samples finished")
    assert events.lines[-2].startswith("mc at ss, 3.3 V, 125 C: 2 of 2 samples finished")
    assert events.lines[-1] == "row mismatch_yield, missed"


@pytest.mark.parametrize("argv", [["folder", "40", "--", "true"], ["folder", "forty", "mc", "--", "true"]])
def test_usage(argv):
    with pytest.raises(SystemExit, match="usage"):
        watch_samples.main(argv)


def test_status_of_a_signal():
    assert watch_samples.exit_status(-15) == 143
    assert watch_samples.exit_status(0) == 0
