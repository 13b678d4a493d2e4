# ------------------------------------------------------------------------------
# test_seq_benches.py  known answers for the sequencer's Icarus benches
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


# ------------------------------------------------------------------------------
# Project copy
# ------------------------------------------------------------------------------

def project_copy(tmp_path, edit=None):
    """Makefile, RTL and benches in tmp_path; edit(text) may change the RTL."""
    for folder in ("rtl", "benches/seq"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path / "Makefile")
    if edit is not None:
        path = tmp_path / "rtl" / "rx_sequencer.sv"
        text = path.read_text()
        changed = edit(text)
        assert changed != text
        path.write_text(changed)
    return tmp_path


def run_bench(project, bench, **env):
    environment = dict(os.environ, SIGNOFF_DIR=str(project / "work"), **env)
    return subprocess.run(["sh", "benches/seq/run.sh", bench], cwd=project,
                          env=environment, capture_output=True, text=True, timeout=120)


def figure(output, name):
    values = re.findall(r"^%s = (\d+)$" % name, output, re.MULTILINE)
    assert len(values) == 1, output
    return int(values[0])


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_clean(tmp_path):
    result = run_bench(project_copy(tmp_path), "seqreset")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknowns") == 0
    assert figure(result.stdout, "samples") > 10000


def test_reset_without_power_on_reset(tmp_path):
    # The clear ignores rst_n, so the case with en high from time 0 stays unknown.
    project = project_copy(tmp_path, lambda text: text.replace(
        "assign run = en && rst_n;", "assign run = en;"))
    result = run_bench(project, "seqreset")
    assert result.returncode != 0
    assert figure(result.stdout, "unknowns") > 1000


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def test_unknown_bench(tmp_path):
    result = run_bench(project_copy(tmp_path), "seqx")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_missing_model(tmp_path):
    result = run_bench(project_copy(tmp_path), "seq", SEQ_MODEL_DIR=str(tmp_path / "nomodel"))
    assert result.returncode != 0
    assert "failures" not in result.stdout
