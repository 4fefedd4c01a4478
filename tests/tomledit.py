"""Edits of a parsed TOML document for the garbled-file tests: each returns a function that changes the document
in place at a path of keys."""

from __future__ import annotations


def setter(path, value):
    """Set the entry at `path` (a sequence of keys) to `value`."""
    path = tuple(path)

    def f(d):
        t = d
        for k in path[:-1]:
            t = t[k]
        t[path[-1]] = value
    return f


def deleter(path):
    """Remove the entry at `path`."""
    path = tuple(path)

    def f(d):
        t = d
        for k in path[:-1]:
            t = t[k]
        del t[path[-1]]
    return f
