"""The settle check must stop every figure when the operating point falls back
to a transient op. A copy of the project gets the deliberate test bug in
tests/faults/forced_op_fallback.patch and runs the ac bench at tt."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "forced_op_fallback.patch"
COPIED = ("benches", "design", "measure", "signoff")


def run_ac(project):
    result = subprocess.run(["signoff", "sim", "signoff/malift.toml", "ac", "--corner", "tt"],
                            cwd=project, capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    built = [ROOT / "build" / name for name in ("netlist", "gds", "model")]
    assert all(path.is_dir() for path in built), "build the netlists, the layout and the model first (make)"
    copy = tmp_path_factory.mktemp("project")
    for name in COPIED:
        shutil.copytree(ROOT / name, copy / name)
    for path in built:
        shutil.copytree(path, copy / "build" / path.name)
    # the posts run the project's Python from build/venv
    (copy / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    return copy


def test_clean_copy_prints_figures(project):
    output = run_ac(project)
    assert re.search(r"gain=1: .*zt_dbohm=", output), output


def test_fallback_prints_no_figure(project):
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=project, check=True, capture_output=True)
    output = run_ac(project)

    assert "zt_dbohm=" not in output, output
    logs = list((project / "build" / "signoff").rglob("run.log"))
    assert logs, "no run log"
    for log in logs:
        text = log.read_text()
        assert "Transient op" in text, log
        assert "unsettled operating point: no figure is printed" in text, log
