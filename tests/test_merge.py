"""Known-answer tests of python/cinlna/merge.py (design review T1): exact duplicate fingers
become one instance with m = N; an instance that differs in one node or one parameter is never
merged; a mismatch sample is never merged; and the whole LNA with the core extracted gives the
same AC response (within 0.001 dB) and the same 20 ns transient (within 1 uV) merged or not."""
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT, assert_refused, run_cli
from cinlna import merge

MERGE = os.path.join(ROOT, "python", "cinlna", "merge.py")

NMOS = "sg13_lv_nmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0"


def merged_lines(text):
    out, before, after = merge.merge(text)
    return [l for l in out.splitlines() if l.strip()], before, after


# --- 1. what is merged and what is not ---------------------------------------------------------

def test_exact_duplicates_become_one_instance_with_m():
    text = "\n".join([".subckt c a b g vss",
                      f"X0 a g b vss {NMOS}",
                      f"X1 a g b vss {NMOS}",
                      f"X2 a g b vss {NMOS}",
                      "C0 a vss 1f",
                      ".ends c"])
    lines, before, after = merged_lines(text)
    assert (before, after) == (3, 1)
    assert lines == [".subckt c a b g vss", f"X0 a g b vss {NMOS} m=3", "C0 a vss 1f", ".ends c"]


def test_a_node_or_a_parameter_that_differs_is_never_merged():
    swapped = f"X1 b g a vss {NMOS}"                     # drain and source swapped
    other_node = f"X2 a g b a {NMOS}"                    # bulk on another net
    other_as = f"X3 a g b vss {NMOS.replace('as=0.152p', 'as=0.272p')}"   # an end finger
    other_w = f"X4 a g b vss {NMOS.replace('w=0.8u', 'w=0.9u')}"
    other_model = f"X5 a g b vss {NMOS.replace('nmos', 'pmos')}"
    text = "\n".join([".subckt c a b g vss", f"X0 a g b vss {NMOS}", swapped, other_node,
                      other_as, other_w, other_model, ".ends c"])
    lines, before, after = merged_lines(text)
    assert (before, after) == (6, 6)
    assert lines[1:-1] == [f"X0 a g b vss {NMOS}", swapped, other_node, other_as, other_w,
                           other_model]


def test_merge_stays_inside_its_subcircuit_and_sums_m():
    text = "\n".join([".subckt c1 a b g vss", f"X0 a g b vss {NMOS} m=2", f"X1 a g b vss {NMOS}",
                      ".ends c1",
                      ".subckt c2 a b g vss", f"X0 a g b vss {NMOS}", ".ends c2"])
    lines, before, after = merged_lines(text)
    assert (before, after) == (3, 2)
    assert lines[1] == f"X0 a g b vss {NMOS} m=3"
    assert lines[4] == f"X0 a g b vss {NMOS}"


def test_continuation_lines_are_read_as_one_instance():
    text = "\n".join([".subckt c a b g vss", f"X0 a g b vss {NMOS}",
                      "X1 a g b vss sg13_lv_nmos ad=0.152p pd=1.18u",
                      "+ as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0", ".ends c"])
    lines, before, after = merged_lines(text)
    assert (before, after) == (2, 1)
    assert lines[1] == f"X0 a g b vss {NMOS} m=2"


def test_other_elements_are_left_as_they_are():
    text = "\n".join([".subckt c a b vss", "X0 a b vss rppd l=20u w=0.5u b=0",
                      "X1 a b vss rppd l=20u w=0.5u b=0", "C0 a b 1f", "C1 a b 1f", ".ends c"])
    lines, before, after = merged_lines(text)
    assert before == 0
    assert lines == text.splitlines()


@pytest.mark.parametrize("text", [".subckt c a\n.subckt d b\n.ends d\n.ends c\n",
                                  ".ends c\n", f".subckt c a\nX0 a a a a {NMOS}\n",
                                  f"+ a\nX0 a a a a {NMOS}\n",
                                  f".subckt c a\nX0 a a a a {NMOS} m=x\n.ends c\n"])
def test_a_garbled_netlist_is_refused(tmp_path, text):
    src = tmp_path / "in.spice"
    src.write_text(text)
    proc = run_cli(MERGE, src, tmp_path / "out.spice")
    assert_refused(proc)
    assert not (tmp_path / "out.spice").exists()


def test_a_mismatch_sample_is_never_merged(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text("\n".join([".subckt c a b g vss", f"X0 a g b vss {NMOS}",
                              f"X1 a g b vss {NMOS}", ".ends c", ""]))
    header = tmp_path / "header.spice"
    for lib, merged in (("mos_ss_mismatch", False), ("mos_ss", True)):
        header.write_text(f".lib /kit/cornerMOSlv.lib {lib}\n.temp -40\n")
        out = tmp_path / f"{lib}.spice"
        proc = run_cli(MERGE, src, out, "--header", header)
        assert proc.returncode == 0, proc.stderr
        instances = [l for l in out.read_text().splitlines() if l.startswith("X")]
        assert len(instances) == (1 if merged else 2), (lib, instances)


# --- 2. the whole LNA, core extracted, merged against as extracted -----------------------------

def kit_path(*parts):
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", *parts)
    assert os.path.exists(path), f"no {path} in the kit (PDK_ROOT)"
    return path


def spiceinit():
    """ngspice's start-up file in the run folder: one thread, the kit's compiled device models."""
    osdi = [kit_path("osdi", f) for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {f}\n" for f in osdi)


def tt_header():
    kit = kit_path("models")
    libs = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
    return "".join(f".lib {kit}/{f} {s}\n" for f, s in libs) + ".temp 27\n.param vdd=1.2\n"


def lna_cells(tmp_path):
    """lna_cg and lna_nc extracted (signoff extract), the other cells from their schematics."""
    exe = shutil.which("signoff")
    assert exe, "signoff is not on PATH"
    parts = []
    for cell in ("lna_cg", "lna_nc"):
        gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
        assert os.path.isfile(gds), f"{gds} is missing (make layout)"
        proc = subprocess.run([exe, "extract", "signoff/cinlna.toml", cell], cwd=ROOT,
                              capture_output=True, text=True, timeout=300)
        assert proc.returncode == 0, proc.stdout + proc.stderr
        parts.append(open(os.path.join(ROOT, "build", "extracted", f"{cell}.spice")).read())
    for cell in ("lna_bias", "lna_det", "lna_mux"):
        path = os.path.join(ROOT, "build", f"{cell}.spice")
        assert os.path.isfile(path), f"{path} is missing (make netlist)"
        text = open(path).read()
        text = re.sub(r"^\*\*\.(subckt|ends)", r".\1", text, flags=re.M)
        parts.append(re.sub(r"^\.end\s*$", "", text, flags=re.M))
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(parts))
    return cells


def run_lna(tmp_path, name, cells):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    folder = tmp_path / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(spiceinit())
    deck = open(os.path.join(CASES, "merge_lna.sp")).read().splitlines()
    dut = open(os.path.join(ROOT, "benches", "dut.spice")).read()
    dut = re.sub(r"^\.include (\S+)", lambda m: f".include {os.path.join(ROOT, m.group(1))}", dut,
                 flags=re.M)
    body = [dut if l == ".include benches/dut.spice" else l for l in deck[1:]]
    (folder / "run.sp").write_text("\n".join([deck[0], tt_header(), f".include {cells}"] + body) + "\n")
    proc = subprocess.run([exe, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=900)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0 and not re.search(r"^\s*error", log, re.I | re.M), log
    tables = []
    for dat in ("merge_ac.dat", "merge_tran.dat"):
        path = folder / dat
        assert path.is_file(), f"no {dat}:\n{log}"
        tables.append(np.loadtxt(path, skiprows=1))
    return tables


def test_merged_lna_matches_the_extraction(tmp_path):
    cells = lna_cells(tmp_path)
    merged = tmp_path / "cells_merged.spice"
    proc = run_cli(MERGE, cells, merged)
    assert proc.returncode == 0, proc.stderr
    counts = re.search(r"(\d+) MOS instances -> (\d+)", proc.stdout)
    assert counts and int(counts.group(2)) < int(counts.group(1)) / 4, proc.stdout
    (ac0, tr0), (ac1, tr1) = run_lna(tmp_path, "extracted", cells), run_lna(tmp_path, "merged", merged)
    # AC: columns frequency, re/im of v(rfin), re/im of v(out); the gain rfin -> out in dB
    assert ac0.shape == ac1.shape and np.array_equal(ac0[:, 0], ac1[:, 0])

    def gain_db(t):
        return 20 * np.log10(np.abs((t[:, 3] + 1j * t[:, 4]) / (t[:, 1] + 1j * t[:, 2])))

    assert np.max(np.abs(gain_db(ac0) - gain_db(ac1))) <= 0.001
    # transient: the same time points, every node within 1 uV
    assert tr0.shape == tr1.shape and np.allclose(tr0[:, 0], tr1[:, 0], rtol=0, atol=1e-15)
    assert np.max(np.abs(tr0[:, 1:] - tr1[:, 1:])) <= 1e-6
