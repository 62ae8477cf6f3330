#!/usr/bin/env python3
"""Print the read SNM over the cells named on the command line.

Run from the project root, for example ``python3 benches/snm_post.py v0 vb0``.
The curves are read from SIGNOFF_DIR unless --dir is given.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pipit_tcam.sim.snm import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
