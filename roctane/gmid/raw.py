from pathlib import Path

import numpy as np

from roctane.gmid.grid import LutError


def read_raw(path):
    """Every plot of an ngspice binary raw file, in order, each as name to values."""
    path = Path(path)
    if not path.is_file():
        raise LutError(f"ngspice wrote no {path}")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        start = data.find(b"Binary:\n", position)
        if start < 0:
            raise LutError(f"{path}: a plot without binary data at byte {position}")
        header = data[position:start].decode("latin-1").splitlines()
        fields, names, in_variables = {}, [], False
        for line in header:
            if in_variables:
                words = line.split()
                if len(words) >= 3:
                    names.append(words[1])
                continue
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
            if key.strip() == "Variables":
                in_variables = True
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise LutError(f"{path}: garbled plot header at byte {position}") from None
        if len(names) != count:
            raise LutError(f"{path}: the header names {len(names)} variables, not {count}")
        width = 2 if "complex" in fields.get("Flags", "") else 1
        size = count * points * width
        offset = start + len(b"Binary:\n")
        if offset + 8 * size > len(data):
            raise LutError(f"{path}: plot '{fields.get('Plotname', '?')}' is cut short")
        values = np.frombuffer(data, dtype="<f8", count=size, offset=offset).reshape(points, count * width)
        if width == 2:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        plots.append({"plotname": fields.get("Plotname", ""),
                      "vectors": {name.lower(): values[:, index].copy() for index, name in enumerate(names)}})
        position = offset + 8 * size
    return plots
