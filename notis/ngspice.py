import os
import re
import subprocess
from pathlib import Path

from notis.logcheck import missing_nodes

# Same settings as the sign-off's own runs. KLU breaks .noise, so one thread.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FATAL = re.compile(
    r"(^\s*error|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"could not find a valid modelname|unknown subckt|Transient op)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner settings of a command bench, from signoff's variables."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    # A corner with no resistor corner of its own is the typical one.
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names} | {
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "res": os.environ.get("SIGNOFF_RES") or "typ",
    }


def flat_macro(netlist):
    """Whether the cells' netlist defines notis as one flat extraction, in which the net
    e2 of xbgr is the node xbgr_e2 of notis, with no instance of a leaf inside it."""
    text = Path(netlist).read_text(errors="replace")
    macro = re.search(r"(?ims)^\.subckt\s+notis\s.*?^\.ends", text)
    return bool(macro) and not re.search(r"(?im)^x\S*\s.*\snotis_\w+\s*$", macro[0])


def inlined(text, root):
    """TEXT with each .include of a file under benches/ replaced by that file, so that every
    node path of the deck can be read and renamed in one text."""

    def read(match):
        path = root / match[1]
        return inlined(path.read_text(), root) if match[1].startswith("benches/") and path.is_file() else match[0]

    return re.sub(r"(?im)^\.include\s+(\S+)[ \t]*$", read, text)


def flat_paths(text, instance="xdut"):
    """Node paths through the leaves of INSTANCE as they are named in the macro's flat
    extraction: xdut.xbgr.e2 becomes xdut.xbgr_e2, and xdut.xbgr.{$node} xdut.xbgr_{$node}."""
    return re.sub(
        rf"(?i)(?<![\w.])({instance}\.)((?:x[\w\[\]]*\.)+)",
        lambda match: match[1] + match[2].replace(".", "_"),
        text,
    )


def run(name, body, folder=None, header=None, netlist=None):
    """Run one ngspice deck built from the corner's header, the cells and BODY.

    BODY holds the deck below its title and includes. The deck and its log are kept
    in FOLDER (the command bench's run folder by default) as NAME.sp and NAME.log.
    A non-zero exit, an error line or a node that does not exist raises. The run's
    time is bounded by signoff's own time-out of the bench. Where the cells' netlist
    holds the macro's flat extraction, the deck's own files are read into it and its
    paths through the leaves renamed to the extraction's nets.
    """
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(__file__).resolve().parent.parent
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    if flat_macro(netlist):
        body = flat_paths(inlined(body, root))
    deck.write_text(f"NOTIS {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    env = dict(os.environ, ROOT=str(root))
    with open(log, "w") as output:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=output, stderr=subprocess.STDOUT, text=True
        )
    text = log.read_text()
    lines = text.splitlines()
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, log in {log}")
    fatal = [line for line in lines if FATAL.search(line)]
    if fatal:
        raise SimulationError(f"{deck}: {fatal[0].strip()}")
    missing = missing_nodes(lines)
    if missing:
        raise SimulationError(f"{deck}: {missing[0]}")
    return lines
