"""Copies of the project for planted faults: a fault is a patch applied to a copy, never a switch in the product."""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
FAULTS_DIR = REPO / "tests" / "faults"


def project_files() -> list[str]:
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=REPO, capture_output=True,
                         text=True, check=True)
    return [f for f in out.stdout.splitlines() if f and (REPO / f).is_file()]


def make_copy(dest: Path, patch: Path | None = None) -> Path:
    """Copy the project's files to `dest` and apply `patch` there; the patch must apply cleanly."""
    dest.mkdir(parents=True, exist_ok=True)
    for f in project_files():
        target = dest / f
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / f, target)
    if patch is not None:
        p = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=dest, capture_output=True, text=True)
        if p.returncode != 0:
            raise RuntimeError(f"patch {patch.name} does not apply: {p.stderr}")
    return dest


def run_irtad(copy: Path, *args: str, timeout: int = 1800) -> subprocess.CompletedProcess:
    """Run the copy's own code (not the installed project) as `irtad ...`."""
    env = dict(os.environ)
    env["PYTHONPATH"] = str(copy)
    env["OMP_NUM_THREADS"] = "1"
    return subprocess.run([sys.executable, "-m", "irtad.cli", *args], cwd=copy, env=env, capture_output=True,
                          text=True, timeout=timeout)


def kit_files_copy(tmp_path: Path, monkeypatch, edit, kit_name: str = "sky130A") -> None:
    """Every kit file copied to tmp_path, `edit` (text -> text, which must change it) applied to kit_name's, and
    irtad.kit pointed at the copies for the test (monkeypatch)."""
    import irtad.kit as kit_module

    for k in kit_module.known_kits():
        text = (kit_module.KITS_DIR / f"{k}.toml").read_text()
        if k == kit_name:
            new = edit(text)
            assert new != text
            text = new
        (tmp_path / f"{k}.toml").write_text(text)
    monkeypatch.setattr(kit_module, "KITS_DIR", tmp_path)



def run_module(copy: Path, module: str, *args: str, timeout: int = 1800) -> subprocess.CompletedProcess:
    """Run one of the copy's own modules as `python -m <module> ...` in the copy."""
    env = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", module, *args], cwd=copy, env=env, capture_output=True, text=True,
                          timeout=timeout)
