# ---------------------------------------------------------------------------------------------
# runlog.py: convergence check of an ngspice log
# ---------------------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

# ---- ngspice 45's own words (cktop.c, dctran.c, sperror.c; `strings` of the binary)
# Its operating point tries Newton, then dynamic and true gmin stepping, then source stepping, then a
# transient: a gmin method that fails before a later method completes is a step of that chain,
# but gmin stepping that ends failed, source stepping that fails, the transient fallback, a timestep
# too small or an analysis aborted leave no converged solution, so no figure of the run counts.
FAILURES = [
    ("source stepping failed", re.compile(r"source stepping failed", re.I)),
    ("transient operating point", re.compile(r"transient op (started|failed|finished)", re.I)),
    ("timestep too small", re.compile(r"timestep too small", re.I)),              # tran, op, dc
    ("operating point failed", re.compile(r"operating point could not be simulated|"
                                          r"DC solution failed", re.I)),
    ("iteration limit", re.compile(r"iteration limit reached", re.I)),
    ("no convergence", re.compile(r"no convergence", re.I)),
    ("matrix singular", re.compile(r"matrix is singular|Decomposition Failed - SINGULAR", re.I)),
    ("analysis aborted", re.compile(r"simulation\(s\) aborted|simulation aborted", re.I)),
]
GMIN_FAILED = re.compile(r"gmin stepping failed", re.I)           # dynamic, true, spice3
GMIN_DONE = re.compile(r"(gmin|source) stepping completed", re.I)     # a later method converged
CHAIN_ON = re.compile(r"transient op started|simulation\(s\) aborted|"
                      r"starting dynamic gmin stepping|ngspice-\S+ done", re.I)
GMIN = "gmin stepping failed"
# a singular matrix during Newton's iterations that stepping then mends: told, not failed
NOTES = [("singular matrix", re.compile(r"singular matrix:\s+check node", re.I))]
# the batch run reached its end: 'quit' in a .control block, or the statistics of a deck without
DONE = re.compile(r"^\s*(ngspice-\S+ done|Total elapsed time \(seconds\))", re.M)
LOG = "run.log"           # the deck's log in the run's folder (signoff)


class RunLogError(RuntimeError):
    """A run whose log is missing, cut short or reports a failure to converge."""


def failures(text):
    """[(kind, count, first line number, first line)] of the failure kinds in a log's text."""
    found = {}

    def add(kind, number, line):
        n, first, words = found.get(kind, (0, number, line.strip()))
        found[kind] = (n + 1, first, words)

    gmin = None                                   # a gmin failure not yet mended: (number, line)
    for number, line in enumerate(text.splitlines(), 1):
        if gmin and CHAIN_ON.search(line):
            add(GMIN, *gmin)
            gmin = None
        if GMIN_FAILED.search(line):
            gmin = gmin or (number, line)
        elif GMIN_DONE.search(line):
            gmin = None
        for kind, pattern in FAILURES:
            if pattern.search(line):
                add(kind, number, line)
    if gmin:
        add(GMIN, *gmin)
    return [(kind, n, first, words) for kind, (n, first, words) in
            sorted(found.items(), key=lambda item: item[1][1])]


def notes(text):
    """{kind: count} of lines that are told but do not fail the run."""
    out = {}
    for line in text.splitlines():
        for kind, pattern in NOTES + [("gmin method failed, another completed", GMIN_FAILED)]:
            if pattern.search(line):
                out[kind] = out.get(kind, 0) + 1
    return out


def check_text(text, where="log"):
    """Raise RunLogError when the text is empty, lacks ngspice's end or reports a failure."""
    bad = failures(text)
    if bad:
        said = "; ".join(f"'{words[:120]}' ({n} line{'s' * (n > 1)} of {kind}, first at line {first})"
                         for kind, n, first, words in bad)
        raise RunLogError(f"{where} reports a convergence failure, so the run gives no figure: {said}")
    if not text.strip():
        raise RunLogError(f"{where} is empty")
    if not DONE.search(text):
        raise RunLogError(f"{where} ends before ngspice's last words: the run was cut short")


def check(path):
    """check_text of a log file; a missing or unreadable log fails."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise RunLogError(f"{path}: {e.strerror or e}") from None
    check_text(text, str(path))
    for kind, n in notes(text).items():
        print(f"{path}: note: {n} line{'s' * (n > 1)} of {kind}, mended by ngspice", file=sys.stderr)


def check_run(folder=None):
    """check of the deck's log in the run's folder ($SIGNOFF_DIR by default)."""
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise RunLogError("SIGNOFF_DIR is not set: no run folder to read the log from")
        folder = os.environ["SIGNOFF_DIR"]
    check(Path(folder) / LOG)


def require(folder=None):
    """check_run, or a clear error line and exit 1 (a post script's first call)."""
    try:
        check_run(folder)
    except RunLogError as e:
        print(f"Error: run log: {e}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    # a deck's whole post, or a named log: python3 model/runlog.py [LOG]
    try:
        check(sys.argv[1]) if len(sys.argv) > 1 else check_run()
    except RunLogError as e:
        print(f"Error: run log: {e}", flush=True)
        sys.exit(1)
