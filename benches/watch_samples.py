#!/usr/bin/env python3
import signal
import subprocess
import sys
import time
from pathlib import Path

POLL_SECONDS = 5
# file times may lag the system clock by a tick
CLOCK_SLACK = 1.0


def finished(folder, since):
    # a sample is done once its post script has written post.log, and older logs are the previous run's
    logs = Path(folder).glob("*_sample_*/post.log")
    return sum(1 for log in logs if log.stat().st_mtime >= since)


def exit_status(code):
    return 128 - code if code < 0 else code


def watch(folder, total, command, poll=POLL_SECONDS, stream=sys.stderr):
    start = time.time()
    child = subprocess.Popen(command)

    # an interrupt from the terminal reaches the command too, which then ends and gives the status
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        shown = 0
        while True:
            running = child.poll() is None
            if running:
                time.sleep(poll)
            try:
                count = finished(folder, start - CLOCK_SLACK)
            except OSError:
                count = shown
            if count != shown:
                shown = count
                minutes = (time.time() - start) / 60
                print(f"{count} of {total} samples finished, {minutes:.1f} min", file=stream, flush=True)
            if not running:
                return exit_status(child.returncode)
    finally:
        signal.signal(signal.SIGINT, previous)


def main(argv):
    if len(argv) < 4 or argv[2] != "--" or not argv[1].isdigit():
        sys.exit("usage: watch_samples.py BENCH_FOLDER SAMPLES -- COMMAND ...")
    sys.exit(watch(argv[0], int(argv[1]), argv[3:]))


if __name__ == "__main__":
    main(sys.argv[1:])
