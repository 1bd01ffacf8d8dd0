# =============================================================================
# deck.py  command-bench decks from the project's templates
# =============================================================================
import os
import subprocess
from pathlib import Path

from whelm import measure

# command benches get no .spiceinit of their own, so write the project's
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def environment():
    """Sign-off header and netlist of this run, which every deck includes first."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        raise measure.MeasureError(f"{' and '.join(missing)} must be set")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def build(root, template, replace=None):
    """Template deck with the sign-off header and netlist, and project paths made absolute.

    Each key of replace is a line start; the first line that starts with it is
    replaced whole, and a key that matches no line is an error.
    """
    header, netlist = environment()
    lines = Path(template).read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    unused = dict(replace or {})
    for line in lines[1:]:
        if line.startswith(".include "):
            line = f".include {Path(root) / line.split()[1]}"
        for old in list(unused):
            if line.startswith(old):
                line = unused.pop(old)
                break
        deck.append(line)
    if unused:
        raise measure.MeasureError(f"{Path(template).name}: no line starts with {sorted(unused)}")
    return "\n".join(deck) + "\n"


def simulate(folder, name, text):
    """Run one deck in ngspice in folder; its output is NAME.log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {deck.name}")
    return log
