import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# klayout is imported by $PYTHON_EXE, which need not be the Python running this
python = os.environ.get("PYTHON_EXE") or sys.executable
environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
command = [python, "-m", "pipit_tcam.check.guard_ring", *sys.argv[1:]]
try:
    sys.exit(subprocess.run(command, env=environment).returncode)
except OSError as error:
    print(f"guard ring check: cannot start {python} ({error})", file=sys.stderr)
    sys.exit(1)
