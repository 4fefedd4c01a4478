"""The project's own ngspice runner (hdl21's simulation API is not used: see the flow notes).

A deck reports its results on stdout as lines `IRTAD <name> <value>` (from `echo` in a .control block)
and ends with the line `IRTAD_END`. `run_deck` runs `ngspice -b deck.cir` in a fresh run folder with one
thread, keeps stdout and stderr as files there, and returns the named values. Anything that is not a clean
run raises NgspiceError: a non-zero exit, a time-out, a missing sentinel, a missing, repeated or garbled
result line, a value that is not a finite number, or any ngspice message that means a broken run
(see ERROR_PATTERNS). A warning that is not known to be harmless is also an error.

The scan reads every output line except result lines and the echoed title (`Circuit: ...`), so a node,
vector or `meas` name that is a bare error word (`error`, `failed`, ...) would trip it: don't use such names.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import signal
import subprocess
from collections.abc import Callable
from pathlib import Path

from .kit import kit_path, load_kit

SENTINEL = "IRTAD_END"
PREFIX = "IRTAD"
RUN_MARKER = ".irtad_run"   # a run folder written by run_deck; only such a folder is ever cleared

# Messages that mean a broken run (matched case-insensitively on every output line except result lines).
# Seen here on ngspice 45 with broken decks (scratch tests): an undefined echo variable prints
# "Error: &x: no such variable."; `let` on a missing vector prints "Warning from checkvalid: vector x is
# not available or has zero length." and exit code 0; a failed `meas` prints "meas ... failed!" with exit
# code 0; a floating node prints "Warning: singular matrix" and still finishes through "Transient op";
# an aborted transient prints "Timestep too small" and "tran simulation(s) aborted" after later echo
# lines have run; a model card with a parameter the model lacks prints "Warning: Model issue on line N :" and
# "unrecognized parameter (foo) - ignored", exit code 0; a zero-ohm resistor prints "Warning: Value of
# resistor r1 is too small, set to 1.000000e-12", exit code 0, which only the catch-all `warning` matches.
ERROR_PATTERNS = (
    r"\berror\b",
    r"\bfatal\b",
    r"expression err",
    r"singular matrix",
    r"timestep too small",
    r"aborted",
    r"no such vector",
    r"no such variable",
    r"could not find",
    r"not found",
    r"is not available",
    r"zero length",
    r"\bfailed\b",
    r"undefined parameter",
    r"unknown subckt",
    r"unknown model",
    r"unknown parameter",
    r"unknown device",
    r"cannot compute",
    r"iteration limit",
    r"no convergence",
    r"not converge",
    r"incomplete or empty netlist",
    r"no simulations run",
    r"\binvalid\b",
    r"\bunrecognized\b",
    r"\bwarning\b",     # any warning not listed in HARMLESS_PATTERNS below
)

# Lines that match an error pattern but are known to be harmless. Every entry needs the run that showed it.
# - The r3_cmc resistor model of ihp-sg13g2 (rhigh) prints "OSDI(debug) <instance>: WARNING: V(i2,c) voltage is
#   greater than specified by vmax" when an iterate of the operating-point search passes through a node voltage
#   outside the model's range. Seen on scratch SG13G2 schematics of the integrator (2026-12-18) in the op, dc_gain,
#   loop-gain and swing-slope benches at tt and ff, each time before the bench's first result line; the same decks
#   run with the search started otherwise (`option noopiter`, `option gminsteps=0`, `option srcsteps=40` in the
#   run's .spiceinit) printed none or printed it in other decks, and every variant reached the same operating point
#   to the 6 digits printed (e.g. output CM 0.658988 V, idd 120.973 uA at ff). Where the search ends is checked
#   apart from this message: each bench prints its operating point, which the flow holds against the op bench and
#   the power-up transient and against the rails (irtad.cells.integrator.measure).
HARMLESS_PATTERNS: tuple[str, ...] = (
    r"^OSDI\(debug\) \S+: WARNING: V\(\w+,\w+\) voltage is greater than specified by vmax$",
)

# ngspice's operating-point search falls back from one method to the next: dynamic gmin stepping, true gmin stepping,
# then source stepping, each announced on stderr ("Note: Starting ...", "Warning: ... failed", "Note: ... completed").
# A gmin-stepping failure is harmless only when the same search then ends with a later method completed ("True gmin
# stepping completed" after a failed dynamic gmin stepping, or "Source stepping completed"), before the next search
# starts with dynamic gmin stepping: the point was found, by the later method. A search whose
# source stepping fails too, or that never reports completion, keeps the warning as an error. Seen on the extracted
# SG13G2 integrator (`irtad run --pdk ihp-sg13g2 --cell integrator`, 2026-12-18) in dc_gain at tt and in the loop-gain
# benches at ff (there also recovered by true gmin stepping), each ending at the balanced point (output CM 0.6005 V, DM -13 uV at tt), which the flow holds
# against the op bench, the power-up transient and the rails (irtad.cells.integrator.measure).
GMIN_FAILED = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed$", re.IGNORECASE)
SEARCH_START = re.compile(r"^Note: Starting dynamic gmin stepping$", re.IGNORECASE)
# what recovers each failure: a later method of the same search (true gmin stepping comes after dynamic only)
LATER_DONE = {"dynamic": re.compile(r"^Note: (True gmin|Source) stepping completed$", re.IGNORECASE),
              "true": re.compile(r"^Note: Source stepping completed$", re.IGNORECASE)}


def recovered_gmin_failures(lines: list[str]) -> set[int]:
    """Indices of gmin-stepping failures in `lines` (stripped) after which the same operating-point search ended
    with a later method completed (see GMIN_FAILED)."""
    out = set()
    for i, line in enumerate(lines):
        failed = GMIN_FAILED.match(line)
        if not failed:
            continue
        done = LATER_DONE[failed.group(1).lower()]
        for later in lines[i + 1:]:
            if SEARCH_START.match(later):
                break
            if done.match(later):
                out.add(i)
                break
    return out


_ERROR_RE = re.compile("|".join(f"(?:{p})" for p in ERROR_PATTERNS), re.IGNORECASE)
_NAME_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_.\-]*$")


class NgspiceError(RuntimeError):
    """An ngspice run that did not give a clean, complete result."""


def parse_output(text: str, required: list[str] | tuple[str, ...], allow: tuple[str, ...] = ()) -> dict[str, float]:
    """Parse ngspice's output text (stdout, then stderr) into {name: value}; raise NgspiceError unless clean.

    `allow` adds regular expressions of messages the caller accepts for this deck (matched case-insensitively);
    by default nothing beyond HARMLESS_PATTERNS is accepted.
    """
    harmless = [re.compile(p, re.IGNORECASE) for p in (*HARMLESS_PATTERNS, *allow)]
    results: dict[str, float] = {}
    problems: list[str] = []
    sentinel_seen = 0
    after_sentinel: list[str] = []
    # ngspice writes progress with carriage returns; each piece is a line of its own.
    lines = [piece.strip() for raw in text.splitlines() for piece in raw.split("\r")]
    lines = [ln for ln in lines if ln]
    recovered = recovered_gmin_failures(lines)
    for index, stripped in enumerate(lines):
        tokens = stripped.split()
        if tokens[0] == SENTINEL:
            if len(tokens) != 1:
                problems.append(f"garbled sentinel line: {stripped!r}")
            sentinel_seen += 1
            continue
        if tokens[0] == PREFIX:
            if sentinel_seen:
                after_sentinel.append(stripped)
            if len(tokens) != 3:
                problems.append(f"garbled result line (want 'IRTAD name value'): {stripped!r}")
                continue
            name, value_text = tokens[1], tokens[2]
            if not _NAME_RE.match(name):
                problems.append(f"bad result name in line {stripped!r}")
                continue
            try:
                value = float(value_text)
            except ValueError:
                problems.append(f"result {name}: value {value_text!r} is not a number")
                continue
            if not math.isfinite(value):
                problems.append(f"result {name}: value {value_text!r} is not finite")
                continue
            if name in results:
                problems.append(f"result {name} reported twice")
                continue
            results[name] = value
            continue
        if tokens[0].startswith(PREFIX) and tokens[0] not in (PREFIX, SENTINEL):
            problems.append(f"garbled result line: {stripped!r}")
            continue
        if stripped.startswith("Circuit: "):
            continue    # ngspice echoes the deck's title line here; a title may say anything
        if index in recovered:
            continue    # a gmin-stepping failure after which source stepping found the point (GMIN_FAILED)
        if _ERROR_RE.search(stripped) and not any(h.search(stripped) for h in harmless):
            problems.append(f"ngspice: {stripped}")
    if sentinel_seen == 0:
        problems.append(f"no {SENTINEL} sentinel: the deck did not run to its end")
    elif sentinel_seen > 1:
        problems.append(f"{SENTINEL} printed {sentinel_seen} times")
    if after_sentinel:
        problems.append(f"result lines after {SENTINEL}: {after_sentinel[:3]}")
    missing = [n for n in required if n not in results]
    if missing:
        problems.append(f"required results missing: {', '.join(missing)}")
    if problems:
        raise NgspiceError("; ".join(problems[:20]) + (f" (+{len(problems) - 20} more)" if len(problems) > 20 else ""))
    return results


# A simulator option a kit file may set for its runs ([models] ngspice_options): a name and a plain number.
_OPTION_RE = re.compile(r"[a-z][a-z0-9_]*=[0-9]+(\.[0-9]+)?(e[+-]?[0-9]+)?")


def kit_options(kit: dict) -> list[str]:
    """The kit file's [models] ngspice_options (a list of `name=number`; none when absent)."""
    opts = kit["models"].get("ngspice_options", [])
    if not isinstance(opts, list) or not all(isinstance(o, str) and _OPTION_RE.fullmatch(o) for o in opts):
        raise NgspiceError(f"kit {kit['kit']['name']}: [models] ngspice_options must be a list of 'name=number' "
                           f"strings, found {opts!r}")
    return opts


# One operating-point search of a kit's [models] op_searches: the six arguments of ngspice's `optran` command
# (direct Newton from the nodeset 1/0, gmin steps, source steps, then the transient operating point's step, final
# time and ramp time; a final time of 0 leaves the transient operating point out), or "default": ngspice's own
# search, no optran line.
_OP_SEARCH_RE = re.compile(r"default|[01] [0-9]+ [0-9]+ 0 0 0")
DEFAULT_SEARCH = "default"
# What ngspice prints when an operating-point search found no point.
OP_FAILED = "The operating point could not be simulated successfully"


def kit_op_searches(kit: dict) -> list[str | None]:
    """The kit file's [models] op_searches, tried in order while a run's operating point is not found or is refused
    (None stands for ngspice's own search: "default" in the kit file, or [None] when the entry is absent)."""
    searches = kit["models"].get("op_searches")
    if searches is None:
        return [None]
    if not isinstance(searches, list) or not searches or not all(
            isinstance(o, str) and _OP_SEARCH_RE.fullmatch(o) for o in searches):
        raise NgspiceError(f"kit {kit['kit']['name']}: [models] op_searches must be a non-empty list of optran "
                           f"arguments '<0|1> <gmin steps> <source steps> 0 0 0' or 'default', found {searches!r}")
    if any(o.startswith("noopiter") for o in kit_options(kit)):
        raise NgspiceError(f"kit {kit['kit']['name']}: noopiter in ngspice_options and op_searches both set the "
                           f"direct Newton step")
    return [None if o == DEFAULT_SEARCH else o for o in searches]


def spiceinit_text(kit: dict | str, attempt: int = 0) -> str:
    """The .spiceinit for a run: the kit's own init file, one simulation thread, the kit file's simulator options
    ([models] ngspice_options), if any, and the kit's operating-point search number `attempt` (kit_op_searches)."""
    kit = load_kit(kit) if isinstance(kit, str) else kit
    opts = kit_options(kit)
    op_search = kit_op_searches(kit)[attempt]
    rel = kit["models"].get("spiceinit")
    if not rel:
        raise NgspiceError(f"kit {kit['kit']['name']} names no spiceinit file")
    path = kit_path(rel)
    if not path.is_file():
        raise NgspiceError(f"kit spiceinit file not found: {path}")
    text = path.read_text()
    if not text.endswith("\n"):
        text += "\n"
    text += "* added by irtad.ngspice: one thread per run\nset num_threads=1\n"
    if opts:
        text += "* added by irtad.ngspice: the kit file's [models] ngspice_options\n" + "".join(
            f"option {o}\n" for o in opts)
    if op_search is not None:
        text += f"* added by irtad.ngspice: search {attempt + 1} of the kit file's [models] op_searches\n" \
                f"optran {op_search}\n"
    return text


def kit_environment(kit: dict | str) -> dict[str, str]:
    """The environment variables the kit's models need in an ngspice run: the kit file's [models] env table
    (ihp-sg13g2's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK/...); empty when the kit has none."""
    kit = load_kit(kit) if isinstance(kit, str) else kit
    env = kit["models"].get("env", {})
    if not isinstance(env, dict) or not all(isinstance(k, str) and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", k)
                                            and isinstance(v, str) and v for k, v in env.items()):
        raise NgspiceError(f"kit {kit['kit']['name']}: [models] env must map variable names to non-empty strings, "
                           f"found {env!r}")
    return dict(env)


def _fresh_run_dir(run_dir: Path) -> None:
    if run_dir.exists():
        entries = list(run_dir.iterdir())
        if entries:
            if not (run_dir / RUN_MARKER).is_file():
                raise NgspiceError(f"run folder {run_dir} is not empty and was not written by irtad.ngspice")
            shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / RUN_MARKER).write_text("written by irtad.ngspice.run_deck; cleared on the next run here\n")


def run_deck(deck: str, run_dir, kit: dict | str, required: list[str], timeout_s: float = 600,
             allow: tuple[str, ...] = (), env: dict[str, str] | None = None,
             refuse: Callable[[dict[str, float]], str | None] | None = None) -> dict[str, float]:
    """Run `deck` (full deck text) with `ngspice -b` in the fresh folder `run_dir`; return the IRTAD results.

    The folder keeps deck.cir, .spiceinit, stdout.txt, stderr.txt and rc.txt. A time-out is a failure.
    ngspice runs with PDK_ROOT set (the caller's, else irtad.kit.pdk_root()), then the kit's own variables
    (kit_environment), then `env`.
    On a kit with [models] op_searches, a run whose operating point was not found (ngspice's OP_FAILED line) is run
    again with the next search; so is a run whose printed values `refuse` names a reason for (the caller's check of
    the operating point, e.g. a railed one), whether the run then passed or failed. The earlier attempt's files are
    kept in <run_dir>/op_search_<k>/. The last search's run stands as it is: its results, refused or not (the caller
    checks them again), or its error. Only a run that passes every check of parse_output gives results, whichever
    search found its point.
    """
    run_dir = Path(run_dir)
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH")
    if SENTINEL not in deck:
        raise NgspiceError(f"the deck never prints {SENTINEL}")
    kit = load_kit(kit) if isinstance(kit, str) else kit
    kit_env = kit_environment(kit)
    searches = kit_op_searches(kit)
    _fresh_run_dir(run_dir)
    for k, search in enumerate(searches, 1):
        last = k == len(searches)
        try:
            results = _run_once(exe, deck, run_dir, kit, k - 1, required, timeout_s, allow, kit_env, env)
            if last or refuse is None or refuse(results) is None:
                return results
        except NgspiceError as exc:
            said = "".join((run_dir / f).read_text(errors="replace") for f in ("stdout.txt", "stderr.txt"))
            refused = refuse is not None and _refused(refuse, said)
            if last or (OP_FAILED not in said and not refused) or (run_dir / "rc.txt").read_text() == "timeout\n":
                if k > 1:
                    raise NgspiceError(f"{exc} (operating-point search {k} of {len(searches)}: "
                                       f"{search or DEFAULT_SEARCH})") from None
                raise
        keep = run_dir / f"op_search_{k}"
        keep.mkdir()
        for name in ("deck.cir", ".spiceinit", "stdout.txt", "stderr.txt", "rc.txt"):
            (run_dir / name).rename(keep / name)
    raise AssertionError("unreachable")


def _refused(refuse: Callable[[dict[str, float]], str | None], said: str) -> bool:
    """Whether the values a failed run printed (IRTAD lines that read as numbers) are refused; values it did not
    print leave the run's own error standing."""
    printed: dict[str, float] = {}
    for line in said.splitlines():
        tok = line.split()
        if len(tok) == 3 and tok[0] == "IRTAD":
            try:
                printed[tok[1]] = float(tok[2])
            except ValueError:
                continue
    try:
        return refuse(printed) is not None
    except KeyError:
        return False


def _run_once(exe: str, deck: str, run_dir: Path, kit: dict, attempt: int, required, timeout_s: float,
              allow: tuple[str, ...], kit_env: dict[str, str], env: dict[str, str] | None) -> dict[str, float]:
    """One ngspice run of run_deck in run_dir, with the kit's operating-point search number `attempt`."""
    (run_dir / "deck.cir").write_text(deck if deck.endswith("\n") else deck + "\n")
    (run_dir / ".spiceinit").write_text(spiceinit_text(kit, attempt))
    run_env = dict(os.environ)
    run_env["OMP_NUM_THREADS"] = "1"
    run_env.setdefault("PDK_ROOT", str(kit_path("")))
    run_env.update(kit_env)
    if env:
        run_env.update(env)
    out_path, err_path = run_dir / "stdout.txt", run_dir / "stderr.txt"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        proc = subprocess.Popen([exe, "-b", "deck.cir"], cwd=run_dir, stdout=out, stderr=err,
                                stdin=subprocess.DEVNULL, env=run_env, start_new_session=True)
        try:
            rc = proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)   # the session holds only this ngspice and its children
            proc.wait()
            (run_dir / "rc.txt").write_text("timeout\n")
            raise NgspiceError(f"ngspice timed out after {timeout_s} s in {run_dir}")
    (run_dir / "rc.txt").write_text(f"{rc}\n")
    text = out_path.read_text(errors="replace") + "\n" + err_path.read_text(errors="replace")
    try:
        results = parse_output(text, required, allow)
    except NgspiceError as exc:
        raise NgspiceError(f"{exc}; exit code {rc} [run folder {run_dir}]") from None
    if rc != 0:
        raise NgspiceError(f"ngspice exited with code {rc} [run folder {run_dir}]")
    return results
