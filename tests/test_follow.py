"""The make targets' progress: scripts/follow.py runs a command and prints the `progress:` lines that a bench writes
to its run folder's command.log while the command runs, with the point's name, and ends with the command's exit
code. collect.py keeps the scanned word in the scan's output folder. A stand-in plays signoff (no simulation)."""
import os
import subprocess
import sys
import textwrap

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def test_progress_lines_are_shown_while_the_command_runs(tmp_path):
    runs = tmp_path / "spec" / "trip"
    stand_in = tmp_path / "signoff_stand_in.py"
    # as signoff does: the run folder, then the bench's stdout into command.log as it comes; figures at the end
    stand_in.write_text(textwrap.dedent(f"""
        import os, sys, time
        folder = os.path.join({str(runs)!r}, "ss_sample_3")
        os.makedirs(folder)
        with open(os.path.join(folder, "command.log"), "w") as log:
            log.write("note: not progress\\n")
            for n in (40, 80):
                log.write(f"progress: {{n}} of 160 periods\\n")
                log.flush()
                time.sleep(4)
        print("trip ss sample 3: dnl_lsb=0.2", flush=True)
        sys.exit(3)
    """))
    done = subprocess.run([sys.executable, "scripts/follow.py", str(runs), "--", sys.executable, str(stand_in)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 3
    lines = done.stdout.splitlines()
    assert "progress: ss_sample_3: 40 of 160 periods" in lines, done.stdout
    assert lines.index("progress: ss_sample_3: 40 of 160 periods") < lines.index("trip ss sample 3: dnl_lsb=0.2")
    assert not any("not progress" in line for line in lines)


def test_scan_keeps_its_word_in_the_output_folder(tmp_path):
    point = tmp_path / "runs" / "tt_vid_0.12"
    point.mkdir(parents=True)
    figures = ["bits_differ = 0", "code_error = 0", "ones = 20", "code_in = 20", "latch_lo = 65535", "latch_hi = 15"]
    figures += [f"bit{k} = {1 if k <= 20 else 0}" for k in range(1, 32)]
    (point / "run.log").write_text("\n".join(figures) + "\n")
    out = tmp_path / "scan"
    done = subprocess.run([sys.executable, "scripts/collect.py", "scan", str(tmp_path / "runs"), str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    kept = (out / "tt_vid_0.12" / "word.txt").read_text()
    assert "shifted word (t1..t31) " + "1" * 20 + "0" * 11 in kept
    assert "latch outputs         " + "1" * 20 + "0" * 11 in kept
    assert "bits_differ = 0" in (out / "tt_vid_0.12" / "figures.txt").read_text()
    # a run that printed no word is refused, never an empty file
    (point / "run.log").write_text("bits_differ = 0\n")
    done = subprocess.run([sys.executable, "scripts/collect.py", "scan", str(tmp_path / "runs"), str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "printed no word" in done.stderr
