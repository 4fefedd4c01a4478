"""Irtad: generator and sign-off flow for continuous-time delta-sigma readouts."""

from pathlib import Path

PACKAGE_DIR = Path(__file__).resolve().parent
REPO_DIR = PACKAGE_DIR.parent
