"""Known-answer tests of python/cinlna/cputime.py: a run folder is filed under its bench and
corner (mismatch samples summed, a fault's reruns apart), the table adds up a project-written
TSV, a garbled TSV is refused, and the sampler attributes a busy process's CPU time to the run
folder it works in, short by less than its interval."""
import os
import re
import subprocess
import sys
import time

import pytest

from conftest import CASES, ROOT, assert_refused, run_cli
from cinlna import cputime

CPUTIME = os.path.join(ROOT, "python", "cinlna", "cputime.py")


@pytest.mark.parametrize("folder, where", [
    ("/r/build/signoff/cinlna/spec/ac/tt", ("cinlna", "ac", "tt")),
    ("/r/build/signoff/cinlna/spec/ac/ss_cold_sample_7", ("cinlna", "ac", "ss_cold_sample_7")),
    ("/r/build/signoff/cinlna/faults/model_cubic_factor/run/spec/model/ff_cold",
     ("cinlna", "fault model_cubic_factor: model", "ff_cold")),
    ("/r/build/signoff/cinlna/faults/clean-spec/run/spec/noise/tt",
     ("cinlna", "faults' clean rerun: noise", "tt")),
    ("/r/build/signoff/cinlna/faults/bias_mn_replica_wide/run/cells/lna_nc",
     ("cinlna", "fault bias_mn_replica_wide", "-")),
    ("/r/build/signoff/lna_cg/drc", ("lna_cg", "drc", "-")),
])
def test_a_run_folder_is_filed_under_its_bench_and_corner(folder, where):
    assert cputime.bench_of(folder) == where


def test_the_table_adds_up_by_bench_and_corner():
    proc = run_cli(CPUTIME, "table", os.path.join(CASES, "cputime.tsv"), "--total-s", 1400)
    assert proc.returncode == 0, proc.stderr
    rows = {tuple(c.strip() for c in l.split("|")[1:3]): [c.strip() for c in l.split("|")[3:6]]
            for l in proc.stdout.splitlines() if l.startswith("| ") and not l.startswith("| configuration")}
    assert rows[("cinlna", "testmode")] == ["2", "1246", "ss_cold 640, tt 606"]
    assert rows[("cinlna", "ac")] == ["2", "10", "ss_cold samples 10"]
    assert rows[("cinlna", "fault model_cubic_factor: model")] == ["1", "50", "tt 50"]
    assert rows[("lna_cg", "drc")] == ["1", "17", "- 17"]
    # 600 + 5.5 + 640.25 + 4 + 6 + 50 + 17 attributed; bash (3 s) has no run folder
    assert re.search(r"Attributed to sign-off runs: 1323 CPU-s .*other processes sampled: 3 CPU-s", proc.stdout)
    assert "not attributed to a bench: 77 CPU-s" in proc.stdout


@pytest.mark.parametrize("text", ["pid\tcomm\tfolder\n1\tx\t/r\n",
                                  "pid\tcomm\tfolder\tcpu_s\n1\tx\t/r/build/signoff/c/spec/b/tt\n",
                                  "pid\tcomm\tfolder\tcpu_s\n1\tx\t/r/build/signoff/c/spec/b/tt\tlots\n",
                                  "pid\tcomm\tfolder\tcpu_s\n1\tbash\t\t3.0\n"])
def test_a_garbled_or_empty_table_is_refused(tmp_path, text):
    tsv = tmp_path / "cpu.tsv"
    tsv.write_text(text)
    assert_refused(run_cli(CPUTIME, "table", tsv))


def test_the_sampler_files_a_busy_process_under_its_run_folder(tmp_path):
    run = tmp_path / "build" / "signoff" / "cfg" / "spec" / "busy" / "tt"
    run.mkdir(parents=True)
    out = tmp_path / "cpu.tsv"
    sampler = subprocess.Popen([sys.executable, CPUTIME, "sample", str(out), "--interval", "0.1",
                                "--root", str(tmp_path)])
    try:
        time.sleep(0.5)
        busy = subprocess.run([sys.executable, "-c",
                               "import time, os\nt = time.process_time()\n"
                               "while time.process_time() - t < 1.5: pass\n"
                               "print(sum(os.times()[:2]))"],
                              cwd=run, capture_output=True, text=True, timeout=60)
        own = float(busy.stdout)
        time.sleep(0.3)
    finally:
        sampler.terminate()
        assert sampler.wait(timeout=30) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "pid\tcomm\tfolder\tcpu_s"
    mine = [l.split("\t") for l in lines[1:] if l.split("\t")[2] == os.path.realpath(run)]
    assert len(mine) == 1, lines
    assert own - 0.2 <= float(mine[0][3]) <= own + 0.05
