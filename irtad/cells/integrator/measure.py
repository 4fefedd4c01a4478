"""Benches of the integrator and the figures taken from them (filled in with the benches)."""
FIGURES = []


def benches():
    return []


def prepare(netlist, run_root):
    return {}


def figures(raw):
    return {}


def cross_checks(raw):
    return {}
