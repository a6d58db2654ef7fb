#!/usr/bin/env python3
"""CPU time of each sign-off bench at each corner, read from /proc while the run goes on.

signoff hands out one core a bench run and reports no run's CPU time, so `make test` starts this
sampler beside the sign-off runs (design review T1: every bench's CPU time per corner). Every
INTERVAL seconds it reads each process's own user + system time (/proc/PID/stat, fields 14 and
15: its own, not its children's, so nothing is counted twice) and files the process under the
run it belongs to: the SIGNOFF_DIR in its environment (a command bench and all it starts), else
its working folder when that lies under build/signoff (ngspice on a plain deck runs in its run
folder). A process is read last at most INTERVAL before it ends, so each one's figure is short by
less than INTERVAL; the run's exact total is the shell's (make test prints it), and the table
gives both, the difference as "not attributed".

    cputime.py sample OUT [--interval 0.25] [--root DIR]   until SIGTERM/SIGINT; writes OUT (TSV)
    cputime.py table TSV [--total-s S]                      markdown: CPU-s per bench and corner
"""
import os
import re
import signal
import sys
import time
from collections import defaultdict

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from cinlna.measure import OneLineParser  # noqa: E402

TICK = os.sysconf("SC_CLK_TCK")


def read_stat(pid):
    """(comm, ppid, starttime, cpu seconds) of a live process, or None."""
    try:
        with open(f"/proc/{pid}/stat") as f:
            raw = f.read()
    except OSError:
        return None
    # comm may hold spaces and parentheses: it ends at the last ')'
    comm = raw[raw.index("(") + 1:raw.rindex(")")]
    rest = raw[raw.rindex(")") + 2:].split()
    # rest[0] is field 3 (state): utime, stime are fields 14, 15; starttime field 22
    utime, stime, start = int(rest[11]), int(rest[12]), int(rest[19])
    return comm, int(rest[1]), start, (utime + stime) / TICK


def run_folder(pid, signoff_root):
    """The sign-off run folder a process works for, or '' when it works for none."""
    try:
        with open(f"/proc/{pid}/environ", "rb") as f:
            env = f.read().split(b"\0")
        folder = ""
        for item in env:
            if item.startswith(b"SIGNOFF_DIR="):
                folder = item[len(b"SIGNOFF_DIR="):].decode(errors="replace")
        folder = os.path.realpath(folder or os.readlink(f"/proc/{pid}/cwd"))
    except OSError:
        return ""
    return folder if folder.startswith(signoff_root + os.sep) else ""


def sample(out, interval, root):
    signoff_root = os.path.realpath(os.path.join(root, "build", "signoff"))
    me = os.getpid()
    seen = {}        # (pid, start) -> [comm, folder, cpu]
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    signal.signal(signal.SIGINT, lambda *_: stop.append(1))

    def dump():
        tmp = out + ".part"
        with open(tmp, "w") as f:
            f.write("pid\tcomm\tfolder\tcpu_s\n")
            for (pid, _), (comm, folder, cpu) in seen.items():
                f.write(f"{pid}\t{comm}\t{folder}\t{cpu:.2f}\n")
        os.replace(tmp, out)

    last_dump = time.monotonic()
    while not stop:
        for name in os.listdir("/proc"):
            if not name.isdigit() or int(name) == me:
                continue
            pid = int(name)
            st = read_stat(pid)
            if st is None:
                continue
            comm, _, start, cpu = st
            key = (pid, start)
            if key in seen:
                seen[key][2] = cpu
            else:
                seen[key] = [comm, run_folder(pid, signoff_root), cpu]
        if time.monotonic() - last_dump > 30:
            dump()
            last_dump = time.monotonic()
        time.sleep(interval)
    dump()
    return 0


def bench_of(folder):
    """(configuration, bench, corner) of a run folder build/signoff/CONFIG/.../spec/BENCH/CORNER/...

    A fault's reruns are filed as 'fault NAME: BENCH'; a folder with no spec part (DRC, LVS,
    extraction of a drawn cell) as its first folder below the configuration's, at corner '-'.
    """
    parts = folder.split(os.sep)
    rel = parts[len(parts) - 1 - parts[::-1].index("signoff") + 1:]
    if not rel:
        return None
    cfg = rel[0]
    prefix = ""
    if "faults" in rel[:-1]:
        fault = rel[rel.index("faults") + 1]
        # signoff reruns the faults' rows on the design as it is first (folder clean-spec)
        prefix = "faults' clean rerun: " if fault == "clean-spec" else f"fault {fault}: "
    if "spec" in rel:
        i = rel.index("spec")
        bench = rel[i + 1] if i + 1 < len(rel) else "(spec)"
        corner = rel[i + 2] if i + 2 < len(rel) else "-"
        return cfg, prefix + bench, corner
    if prefix:
        return cfg, prefix.rstrip(": "), "-"
    return cfg, rel[1] if len(rel) > 1 else "(configuration)", "-"


def table(tsv, total_s):
    per = defaultdict(lambda: defaultdict(float))     # (cfg, bench) -> corner -> CPU-s
    runs = defaultdict(set)                            # (cfg, bench) -> run folders
    unattributed = 0.0
    with open(tsv) as f:
        header = f.readline().rstrip("\n").split("\t")
        if header != ["pid", "comm", "folder", "cpu_s"]:
            raise ValueError(f"{tsv}: not a cputime table")
        for n, line in enumerate(f, 2):
            cols = line.rstrip("\n").split("\t")
            if len(cols) != 4:
                raise ValueError(f"{tsv}:{n}: {len(cols)} columns")
            cpu = float(cols[3])
            where = bench_of(cols[2]) if cols[2] else None
            if where is None:
                unattributed += cpu
                continue
            cfg, bench, corner = where
            # a mismatch sample's folder is CORNER_sample_N: the samples are summed under one label
            m = re.match(r"^(.+)_sample_\d+$", corner)
            if m:
                corner = f"{m.group(1)} samples"
            per[(cfg, bench)][corner] += cpu
            runs[(cfg, bench)].add(cols[2])
    if not per:
        raise ValueError(f"{tsv}: no process of a sign-off run")
    lines = ["| configuration | bench | run folders | CPU-s in all | CPU-s per corner (mismatch samples summed) |",
             "|---|---|---|---|---|"]
    attributed = 0.0
    for key, corners in sorted(per.items(), key=lambda kv: -sum(kv[1].values())):
        s = sum(corners.values())
        attributed += s
        detail = ", ".join(f"{c} {v:.0f}" for c, v in sorted(corners.items()))
        lines.append(f"| {key[0]} | {key[1]} | {len(runs[key])} | {s:.0f} | {detail} |")
    lines.append("")
    lines.append(f"Attributed to sign-off runs: {attributed:.0f} CPU-s ({attributed / 60:.1f} CPU-min); "
                 f"other processes sampled: {unattributed:.0f} CPU-s.")
    if total_s is not None:
        lines.append(f"The run's own total (the shell's children): {total_s:.0f} CPU-s "
                     f"({total_s / 60:.1f} CPU-min); not attributed to a bench: "
                     f"{total_s - attributed:.0f} CPU-s.")
    print("\n".join(lines))
    return 0


def main(argv=None):
    ap = OneLineParser(prog="cputime.py", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True, parser_class=OneLineParser)
    s = sub.add_parser("sample")
    s.add_argument("out")
    s.add_argument("--interval", type=float, default=0.25)
    s.add_argument("--root", default=".")
    t = sub.add_parser("table")
    t.add_argument("tsv")
    t.add_argument("--total-s", type=float)
    a = ap.parse_args(argv)
    if a.what == "sample":
        return sample(a.out, a.interval, a.root)
    try:
        return table(a.tsv, a.total_s)
    except (OSError, ValueError) as e:
        print(f"cputime.py: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
