import os
import re
import shutil
import subprocess
from pathlib import Path

from spicelib import RawRead

FAILURES = ("error", "aborted", "singular matrix", "timestep too small", "no such vector",
            "could not find", "unknown")

# ngspice only warns when an initial condition names a node that does not exist, and the
# run then starts from an unset state, which a check must never take for its own
FATAL_WARNINGS = ("non-existent node",)


class SimulationError(RuntimeError):
    """ngspice did not finish a run cleanly."""


def kit_spinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "spinit"
    if not path.is_file():
        raise SimulationError(f"the kit's spinit is missing: {path}")
    return path


def solution_row(line):
    """A node and its voltage in the initial transient solution, which may name a net such
    as a read error flag."""
    words = line.split()
    if len(words) != 2:
        return False
    try:
        float(words[1])
    except ValueError:
        return False
    return True


def run(deck, folder, name):
    """Run one deck in batch mode in `folder` and return the path of its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_spinit(), folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {name}.sp, see {log}")
    for line in text.splitlines():
        if solution_row(line):
            continue
        lowered = line.lower()
        failed = any(word in lowered for word in FAILURES) and "warning" not in lowered
        if failed or any(word in lowered for word in FATAL_WARNINGS):
            raise SimulationError(f"ngspice on {name}.sp: {line.strip()}")
    return log


def read_raw(path):
    """Every vector of an ngspice raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    raw = RawRead(str(path), dialect="ngspice", verbose=False)
    return {name.lower(): raw.get_trace(name).get_wave() for name in raw.get_trace_names()}


DEVICE = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\b(.*)$", re.IGNORECASE)


def device_size(netlist_text, model, gate, terminals):
    """W and L of the device of `model` whose gate is `gate` and whose drain and source
    are the two nets in `terminals`, from an extracted netlist."""
    wanted = {terminal.lower() for terminal in terminals}
    for line in netlist_text.splitlines():
        found = DEVICE.match(line.strip())
        if not found:
            continue
        drain, gate_net, source, _, device_model, parameters = found.groups()
        if (device_model.lower() == model and gate_net.lower() == gate.lower()
                and {drain.lower(), source.lower()} == wanted):
            values = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", parameters))
            try:
                return float(values["w"]), float(values["l"])
            except (KeyError, ValueError):
                raise SimulationError(f"device without a readable w or l: {line.strip()}") from None
    raise SimulationError(f"no {model} with gate {gate} between {' and '.join(sorted(wanted))}")
