"""postfile: the input file of a bench's post step (benches/readback.py, benches/tripfind.py).

read(argv, name, prog) takes the file named on the command line, else $SIGNOFF_DIR/NAME (the run
folder signoff gives a post step), and returns (path, text). A wrong call, no file and no
SIGNOFF_DIR, or a file that cannot be read prints why on stderr, prefixed with PROG, and returns
None: the caller then exits with status 2 and prints no figure.
"""

import os
import sys


def read(argv, name, prog):
    if len(argv) > 2:
        print(f"usage: {prog}.py [{name}]", file=sys.stderr)
        return None
    if len(argv) == 2:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    else:
        print(f"{prog}: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    try:
        with open(path, encoding="utf-8") as f:
            return path, f.read()
    except OSError as e:
        print(f"{prog}: cannot read {path}: {e.strerror}", file=sys.stderr)
        return None
