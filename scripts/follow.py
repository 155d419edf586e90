"""Runs a `signoff sim` command and shows its benches' progress while it runs.

usage: python3 scripts/follow.py RUNS_FOLDER -- signoff sim CONFIG BENCH ...

signoff prints a bench's figures only when the bench has ended; a command bench's stdout and stderr go to
RUNS_FOLDER/POINT/command.log as it runs, a deck's ngspice output to RUNS_FOLDER/POINT/run.log. The convention of
the project's benches: a line on the bench's stdout that starts with `progress:` (flushed) says how far the run is,
in periods done of the planned. This script starts the command, and every few seconds prints each new such line of
each run folder, with the point's name (tt, ss_sample_3, tt_vid_0.12, ...). For a deck, which prints no such line,
it reads ngspice's own "Reference value" (the simulated time) from run.log and the deck's stop time from run.sp,
and prints the simulated time (and clock periods, where the deck's .param gives t0 and per) at most once a minute.
It ends when the command ends, with the command's exit code (what a bench printed last, signoff's own summary then
shows); it reads only files written since it started (signoff empties the folder first).
"""
import glob
import os
import re
import subprocess
import sys
import time

POLL_S = 3
DECK_EVERY_S = 60
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(text):
    """A SPICE time such as 562n, 4e-9 or 1.5us, in seconds; None when it is no plain number."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnum]?)s?", text.strip().lower())
    if not match or match[2] == "meg":
        return None
    try:
        return float(match[1]) * SCALE[match[2]]
    except ValueError:
        return None


def deck_times(run_sp):
    """(stop, t0, per) of a deck's first transient, in seconds; t0 and per from its .param lines, else None."""
    stop = t0 = per = None
    try:
        with open(run_sp) as f:
            text = f.read()
    except OSError:
        return None, None, None
    match = re.search(r"(?im)^\s*\.?tran\s+\S+\s+(\S+)", text)
    if match:
        stop = seconds(match[1])
    for name, value in re.findall(r"(?im)\b(t0|per)\s*=\s*([-+0-9.eE]+[a-z]*)", text):
        if name.lower() == "t0" and t0 is None:
            t0 = seconds(value)
        elif name.lower() == "per" and per is None:
            per = seconds(value)
    return stop, t0, per


class Follower:
    def __init__(self, folder):
        self.folder = folder
        self.start = time.time()
        self.seen = {}       # path -> (inode, offset, unfinished line)
        self.deck_said = {}  # path -> (time printed, simulated time printed)

    def fresh(self, path):
        try:
            return os.stat(path).st_mtime >= self.start - 1
        except OSError:
            return False

    def new_bytes(self, path):
        """The bytes written to path since the last call (all of it when the file is new or was replaced)."""
        try:
            info = os.stat(path)
            inode, offset, rest = self.seen.get(path, (info.st_ino, 0, b""))
            if inode != info.st_ino or info.st_size < offset:
                offset, rest = 0, b""
            with open(path, "rb") as f:
                f.seek(offset)
                data = f.read()
        except OSError:
            return b""
        self.seen[path] = (info.st_ino, offset + len(data), rest)
        return data

    def command_logs(self):
        for path in sorted(glob.glob(os.path.join(self.folder, "*", "command.log"))):
            if not self.fresh(path):
                continue
            point = os.path.basename(os.path.dirname(path))
            data = self.new_bytes(path)
            inode, offset, rest = self.seen.get(path, (0, 0, b""))
            lines = (rest + data).split(b"\n")
            rest = lines.pop()
            self.seen[path] = (inode, offset, rest)
            for line in lines:
                text = line.decode(errors="replace").strip()
                if text.startswith("progress:"):
                    print(f"progress: {point}: {text[len('progress:'):].strip()}", flush=True)

    def deck_logs(self):
        for path in sorted(glob.glob(os.path.join(self.folder, "*", "run.log"))):
            if not self.fresh(path):
                continue
            values = REFERENCE.findall(self.new_bytes(path))
            if not values:
                continue
            try:
                now = float(values[-1])
            except ValueError:
                continue
            said_at, said_value = self.deck_said.get(path, (0.0, None))
            if time.time() - said_at < DECK_EVERY_S or now == said_value:
                continue
            self.deck_said[path] = (time.time(), now)
            point = os.path.basename(os.path.dirname(path))
            stop, t0, per = deck_times(os.path.join(os.path.dirname(path), "run.sp"))
            text = f"{now * 1e9:.0f} ns" + (f" of {stop * 1e9:.0f} ns" if stop else "") + " simulated"
            if t0 is not None and per and stop:
                done, planned = (max(0, int((t - t0) / per + 1e-6)) for t in (now, stop))   # whole periods
                text += f" (clock period {done} of {planned})"
            print(f"progress: {point}: {text}", flush=True)

    def sweep(self):
        self.command_logs()
        self.deck_logs()


def main(argv):
    if len(argv) < 3 or argv[1] != "--":
        sys.exit(__doc__)
    follower = Follower(argv[0])
    child = subprocess.Popen(argv[2:])
    try:
        while child.poll() is None:
            time.sleep(POLL_S)
            follower.sweep()
    except KeyboardInterrupt:
        # the terminal's interrupt reached signoff too; wait for it to stop its runs
        child.wait()
        return 130
    return child.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
