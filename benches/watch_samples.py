#!/usr/bin/env python3
import signal
import subprocess
import sys
import threading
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


def watch(folder, total, name, command, poll=POLL_SECONDS, stream=sys.stderr, output=None):
    output = output or sys.stdout.buffer
    start = time.time()
    # the command's own output is held back until the last count, so its verdict comes after the progress
    child = subprocess.Popen(command, stdout=subprocess.PIPE)
    held = []
    reader = threading.Thread(target=lambda: held.append(child.stdout.read()), daemon=True)
    reader.start()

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
                print(f"{name}: {count} of {total} samples finished, {minutes:.1f} min", file=stream, flush=True)
            if not running:
                break
    finally:
        signal.signal(signal.SIGINT, previous)
    reader.join()
    output.write(b"".join(held))
    output.flush()
    return exit_status(child.returncode)


def main(argv):
    if len(argv) < 5 or argv[3] != "--" or not argv[1].isdigit():
        sys.exit("usage: watch_samples.py BENCH_FOLDER SAMPLES NAME -- COMMAND ...")
    sys.exit(watch(argv[0], int(argv[1]), argv[2], argv[4:]))


if __name__ == "__main__":
    main(sys.argv[1:])
