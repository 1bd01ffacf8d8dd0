# =============================================================================
# deck.py  command-bench decks from the project's templates
# =============================================================================
import os
import re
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


def run_header(run_deck, bench_deck, target):
    """Write the model header of a plain bench's run deck to target, for a block deck.

    A post script gets no header file of its own, so the lines that open the
    run deck, up to its cells, are taken, less the bench's own parameters,
    which the sign-off sets there for a sweep.
    """
    own = set(re.findall(r"^\.param\s+(\w+)", Path(bench_deck).read_text(), re.MULTILINE))
    lines = []
    for line in Path(run_deck).read_text().splitlines():
        if line.strip() == ".include cells.spice":
            break
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in own:
            continue
        lines.append(line)
    else:
        raise measure.MeasureError(f"{Path(run_deck).name}: no cells include after the header")
    if not (any(line.startswith(".temp") for line in lines)
            and any(re.match(r"^\.param\s+vdd\s*=", line) for line in lines)
            and any(line.startswith(".include") for line in lines)):
        raise measure.MeasureError(f"{Path(run_deck).name}: header without models, .temp or vdd")
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


def build(root, template, replace=None, header=None):
    """Template deck with the sign-off header and netlist, and project paths made absolute.

    Each key of replace is a line start; the first line that starts with it is
    replaced whole, and a key that matches no line is an error. header stands
    in for the sign-off's own where a post script has made one.
    """
    if header is None:
        header, netlist = environment()
    elif "SIGNOFF_NETLIST" in os.environ:
        netlist = os.environ["SIGNOFF_NETLIST"]
    else:
        raise measure.MeasureError("SIGNOFF_NETLIST must be set")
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
