"""Edits of a parsed TOML document for the garbled-file tests (each returns a function that changes the document
in place at a path of keys), and a small TOML writer for the edited copies, which writes NaN and inf as TOML does."""

from __future__ import annotations

import json
import math
import re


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


def _key(k: str) -> str:
    return k if re.fullmatch(r"[A-Za-z0-9_-]+", k) else json.dumps(k)


def _val(x) -> str:
    if isinstance(x, bool):
        return "true" if x else "false"
    if isinstance(x, str):
        return json.dumps(x)
    if isinstance(x, int):
        return str(x)
    if isinstance(x, float):
        if math.isnan(x):
            return "nan"
        if math.isinf(x):
            return "inf" if x > 0 else "-inf"
        return repr(x)
    if isinstance(x, list):
        return "[" + ", ".join(_val(y) for y in x) + "]"
    raise TypeError(type(x))


def toml_text(doc: dict, prefix: tuple = ()) -> str:
    out = []
    scalars = {k: v for k, v in doc.items() if not isinstance(v, dict)}
    if prefix and scalars:
        out.append("[" + ".".join(_key(p) for p in prefix) + "]")
    out += [f"{_key(k)} = {_val(v)}" for k, v in scalars.items()]
    for k, v in doc.items():
        if isinstance(v, dict):
            out.append(toml_text(v, prefix + (k,)))
    return "\n".join(out) + "\n"
