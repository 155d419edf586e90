"""Runs a `signoff sim` command and shows its benches' progress while it runs.

usage: python3 scripts/follow.py RUNS_FOLDER -- signoff sim CONFIG BENCH ...

signoff prints a bench's figures only when the bench has ended; a command bench's stdout and stderr go to
RUNS_FOLDER/POINT/command.log as it runs (seen while it runs: a probe bench's flushed lines appeared there as they
were printed). The convention of the project's benches: a line on the bench's stdout that starts with `progress:`
(flushed) says how far the run is, in periods done of the planned. This script starts the command, and every few
seconds prints each new such line of each run folder, with the point's name (tt, ss_sample_3, ...).
A plain deck shows nothing here: signoff's ngspice start-up file sets norefvalue, so ngspice prints no simulated time
into the deck's run.log while it runs.
It ends when the command ends, with the command's exit code (what a bench printed last, signoff's own summary then
shows); it reads only files written since it started (signoff empties the folder first).
"""
import glob
import os
import subprocess
import sys
import time

POLL_S = 3


class Follower:
    def __init__(self, folder):
        self.folder = folder
        self.start = time.time()
        self.seen = {}       # path -> (inode, offset, unfinished line)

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

    def sweep(self):
        self.command_logs()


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
