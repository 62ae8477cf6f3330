import os
import subprocess

from .geometry import Cell

LAYER_NAMES = {
    "ndiff": "ndiffusion",
    "pdiff": "pdiffusion",
    "ndc": "ndcontact",
    "pdc": "pdcontact",
    "ptap": "psubstratepdiff",
    "ntap": "nsubstratendiff",
    "psc": "psubstratepcontact",
    "nsc": "nsubstratencontact",
    "poly": "polysilicon",
    "pc": "polycont",
    "li": "locali",
    "mcon": "viali",
    "m1": "metal1",
    "via1": "m2contact",
    "m2": "metal2",
    "via2": "m3contact",
    "m3": "metal3",
    "nwell": "nwell",
}

PAINT_ORDER = ["nwell", "ndiff", "pdiff", "ptap", "ntap", "poly", "ndc", "pdc", "psc", "nsc", "pc",
               "li", "mcon", "m1", "via1", "m2", "via2", "m3"]


def um(value):
    return f"{value / 1000:.3f}um"


def box_command(box):
    return f"box {um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)}"


def cell_script(cell: Cell):
    lines = [f"load {cell.name} -silent", "snap internal"]
    order = {layer: index for index, layer in enumerate(PAINT_ORDER)}
    for layer, box in sorted(cell.shapes, key=lambda shape: order[shape[0]]):
        lines += [box_command(box), f"paint {LAYER_NAMES[layer]}"]

    for instance in cell.instances:
        orientation = {(False, False): "", (True, False): " v", (False, True): " h",
                       (True, True): " 180"}[(instance.flip_y, instance.flip_x)]
        lines += [f"box {um(instance.x)} {um(instance.y)} {um(instance.x)} {um(instance.y)}",
                  f"getcell {instance.cell.name}{orientation} child 0 0 parent {um(instance.x)} {um(instance.y)}",
                  f"identify {instance.name}"]

    for name, layer, box in cell.labels:
        lines += [box_command(box), f"label {name} c {LAYER_NAMES[layer]}"]

    # pieces of one port share its index
    indices = {}
    for port in cell.ports:
        index = indices.setdefault(port.name, len(indices) + 1)
        lines += [box_command(port.box), f"label {port.name} c {LAYER_NAMES[port.layer]}",
                  f"port make {index}", f"port class {port.direction}", f"port use {port.use}"]

    if cell.boundary is not None:
        b = cell.boundary
        lines.append(f"property FIXED_BBOX {{{b.x0 // 5} {b.y0 // 5} {b.x1 // 5} {b.y1 // 5}}}")
    lines += ["select clear", f"save {cell.name}"]
    return lines


def library_script(top: Cell, mag_dir, gds_path=None):
    lines = ["drc off", "crashbackups stop", f"cd {{{mag_dir}}}"]
    for cell in top.subcells() + [top]:
        lines += cell_script(cell)
    if gds_path:
        lines += [f"load {top.name}", f"gds write {{{gds_path}}}"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(pdk_root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(path):
        raise RuntimeError(f"the kit's magicrc is missing: {path}")
    return path


def run_magic(script_path, log_path, timeout=600):
    with open(log_path, "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), script_path],
                                stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    text = open(log_path).read()
    if result.returncode != 0:
        raise RuntimeError(f"magic exited {result.returncode}, see {log_path}")
    for marker in ("Error", "error while", "Unrecognized", "Unknown", "not found"):
        for line in text.splitlines():
            if marker in line and "DRC" not in line:
                raise RuntimeError(f"magic reported '{line.strip()}', see {log_path}")
    return text
