"""Puts the repository root on sys.path (for `verify`, `char`). Paths live in verify/magic.py."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
