import re
from pathlib import Path

from roctane.gmid.ota import KIND, ROLES, Plan, Size, SizingError

INSTANCE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} [^{]*\{name=(\w+)\n(.*?)\n\}", re.S | re.M)
FIELD = {"W": "w", "L": "l", "nf": "nf"}


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def write_sizes(text, plan, where):
    """The schematic's text with every device of the plan at its size; the drawing is left as it is."""
    wanted = {name[1:]: size for name, size in plan.instances().items()}
    seen = set()

    def replace(match):
        symbol, name, body = match.group(1), match.group(2), match.group(3)
        if name not in wanted:
            return match.group(0)
        size = wanted[name]
        if symbol != size.kind:
            raise SizingError(f"{where}: {name} is drawn as {symbol}, the plan sizes a {size.kind}")
        values = {"W": _number(size.w), "L": _number(size.l), "nf": str(size.nf)}
        lines = body.split("\n")
        for key, value in values.items():
            found = [i for i, line in enumerate(lines) if re.fullmatch(rf"{key}=\S+", line)]
            if len(found) != 1:
                raise SizingError(f"{where}: {name} has {len(found)} lines '{key}=', not one")
            lines[found[0]] = f"{key}={value}"
        seen.add(name)
        return match.group(0)[:match.start(3) - match.start(0)] + "\n".join(lines) + "\n}"

    result = INSTANCE.sub(replace, text)
    missing = sorted(set(wanted) - seen)
    if missing:
        raise SizingError(f"{where} has no instance {', '.join(missing)}")
    return result


def apply(schematic, plan):
    path = Path(schematic)
    if not path.is_file():
        raise SizingError(f"schematic not found: {path}")
    path.write_text(write_sizes(path.read_text(), plan, path))
    return path


def plan_of_netlist(sizes, ibias_a):
    """The plan that a netlist carries (layout.netlist.read_sizes), for the report and the checks."""
    found = {}
    for role, names in ROLES.items():
        shapes = set()
        for name in names:
            device = sizes.get(name)
            if device is None:
                raise SizingError(f"{sizes.path} has no instance {name}")
            if device.kind != KIND[role]:
                raise SizingError(f"{sizes.path}: {name} is a {device.kind}, not a {KIND[role]}")
            shapes.add((round(device.w / device.nf, 4), device.nf, device.l))
        if len(shapes) != 1:
            raise SizingError(f"{sizes.path}: {', '.join(names)} differ in size")
        wf, nf, l = shapes.pop()
        found[role] = Size(KIND[role], wf, nf, l)
    return Plan(found, ibias_a)
