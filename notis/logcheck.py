import os
import re
import sys

# ngspice ignores a nodeset, .ic or save on a missing node with a warning and exits 0.
# On an extracted netlist that means a guess or a probe has silently gone.
MISSING = re.compile(
    r"(Nodeset on non-existent node|IC on non-existent node|"
    r"is not available or has zero length|no such vector|no such device)",
    re.IGNORECASE,
)


def missing_nodes(lines):
    """Lines of a simulator log that name a node, vector or device that does not exist."""
    return [line.strip() for line in lines if MISSING.search(line)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m notis.logcheck [LOG]", file=sys.stderr)
        return 2
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            found = missing_nodes(log)
    except OSError as error:
        print(f"logcheck: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"logcheck: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
