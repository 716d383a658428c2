import hashlib
import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from roctane.gmid import grid
from roctane.gmid.grid import LutError
from roctane.gmid.raw import read_raw
from roctane.spice import corner_header, run_deck
from roctane.spice.run import kit_file

OPERATING = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")
SOURCES = ("grid.py", "sweep.py", "raw.py")
TIMEOUT = 1800  # a guard only; a full session takes about 10 s
RUN_FILES = ("run.sp", "run.out", "dc.raw", "noise.raw")


@dataclass(frozen=True)
class Device:
    kind: str
    wf: float
    l: float
    index: int

    @property
    def name(self):
        return f"x{self.index}"

    @property
    def model(self):
        return f"m.{self.name}.msky130_fd_pr__{self.kind}"

    def line(self, fingers=1):
        nets = "dn g 0 b" if grid.POLARITY[self.kind] == "n" else "dpm gp 0 bp"
        return f"{self.name} {nets} sky130_fd_pr__{self.kind} L={self.l:g} W={self.wf * fingers:g} nf={fingers}"


@dataclass(frozen=True)
class Session:
    """One ngspice run: devices on shared bias nets, dc lines at (temp, vsb, vds), noise points at
    (temp, vsb, vds, vgs). A dc line with vds None sweeps the whole drain axis inside the gate axis."""
    devices: tuple
    process: str
    temps: tuple
    dc: tuple  # (temp, vsb, vds or None)
    noise: tuple  # (temp, vsb, vds, vgs)


def sweep_text(values):
    start, stop = float(values[0]), float(values[-1])
    step = (stop - start) / (len(values) - 1)
    return f"{start:g} {stop:g} {step:g}"


def bias_lines(polarities):
    lines = ["* BIAS", "vgs g 0 dc 0 ac 1", "vds d 0 dc 0", "vsb 0 b dc 0"]  # an nfet's bulk sits below its source
    if "p" in polarities:
        lines += ["egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]
    # drain currents through one output, so that .noise lists every device's own contribution
    lines += ["* DRAIN CURRENT SENSE"]
    if "n" in polarities:
        lines.append("vmn d dn 0")
    if "p" in polarities:
        lines.append("vmp dp dpm 0")
    if polarities == {"n", "p"}:
        lines += ["hn out mid vmn 1", "hp mid 0 vmp 1"]
    else:
        lines.append(f"h{''.join(polarities)} out 0 vm{''.join(polarities)} 1")
    return lines


def deck(session, title):
    kinds = sorted({device.kind for device in session.devices})
    polarities = {grid.POLARITY[kind] for kind in kinds}
    lines = [f"* {title}"]
    lines += corner_header(session.process, session.temps[0], 1.8).splitlines()
    lines += bias_lines(polarities)
    lines += ["* DEVICES"] + [device.line() for device in session.devices]
    lines += [".control", "set filetype=binary", "set appendwrite"]
    frequencies = grid.NOISE_FREQUENCIES
    temp = session.temps[0]

    # the noise points first, because a save list would strip the noise plots as well
    if session.noise:
        lines.append("* NOISE")
    for noise_temp, vsb, vds, vgs in session.noise:
        if noise_temp != temp:
            lines.append(f"option temp={noise_temp:g}")
            temp = noise_temp
        lines += [f"alter vsb dc={vsb:.12g}", f"alter vds dc={vds:.12g}", f"alter vgs dc={vgs:.12g}",
                  f"noise v(out) vgs lin 2 {frequencies[0]:g} {frequencies[1]:g} 1",
                  "setplot previous", "write noise.raw", "destroy all"]

    lines += ["* OPERATING POINTS", "save v(g) v(d)"]
    for device in session.devices:
        lines.append("save " + " ".join(f"@{device.model}[{name}]" for name in OPERATING))
    for dc_temp, vsb, vds in session.dc:
        if dc_temp != temp:
            lines.append(f"option temp={dc_temp:g}")
            temp = dc_temp
        lines.append(f"alter vsb dc={vsb:.12g}")
        if vds is None:
            lines.append(f"dc vds {sweep_text(grid.axes()['vds'])} vgs {sweep_text(grid.axes()['vgs'])}")
        else:
            lines += [f"alter vds dc={vds:.12g}", f"dc vgs {sweep_text(grid.axes()['vgs'])}"]
        lines += ["write dc.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_vector(plot, device, name):
    vectors = plot["vectors"]
    for key in (f"@{device.model}[{name}]", f"i(@{device.model}[{name}])", f"v(@{device.model}[{name}])"):
        if key in vectors:
            return vectors[key]
    raise LutError(f"ngspice wrote no {name} of {device.name} ({device.kind} {device.wf:g}/{device.l:g})")


def quantities(raw):
    """The table's quantities from BSIM4's operating point, as positive figures for both polarities.
    BSIM4's cgg, cgs, cgd and cdd are the intrinsic ones, cgs and cgd as dQg/dVs and dQg/dVd; the overlap and
    junction parts come apart as cgso, cgdo, cgbo and capbd."""
    return {"id": raw["id"], "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmbs"], "vth": raw["vth"],
            "vdsat": raw["vdsat"], "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
            "cgs": raw["cgso"] - raw["cgs"], "cgd": raw["cgdo"] - raw["cgd"],
            "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"]}


def check_axis(found, expected, label, where):
    if found.shape != expected.shape or not np.allclose(found, expected, rtol=0, atol=1e-9):
        raise LutError(f"{where}: ngspice swept {label} over {found.size} values from {found.min():g} to "
                       f"{found.max():g}, not the grid's {expected.size}")


def run(session, folder, title):
    """Run one session; return, per dc line, name to (device, quantity) arrays, and per noise point the
    white and flicker densities and the flicker exponent of each device."""
    folder = Path(folder)
    for name in RUN_FILES:
        (folder / name).unlink(missing_ok=True)
    started = time.monotonic()
    run_deck(deck(session, title), folder, timeout=TIMEOUT)
    elapsed = time.monotonic() - started
    axes = grid.axes()
    where = folder / "run.sp"

    lines = []
    plots = read_raw(folder / "dc.raw") if session.dc else []
    if len(plots) != len(session.dc):
        raise LutError(f"{where}: ngspice wrote {len(plots)} dc plots, not {len(session.dc)}")
    for (temp, vsb, vds), plot in zip(session.dc, plots):
        shape = (axes["vgs"].size, axes["vds"].size) if vds is None else (axes["vgs"].size,)
        gate = plot["vectors"].get("v(g)")
        drain = plot["vectors"].get("v(d)")
        if gate is None or drain is None or gate.size != int(np.prod(shape)):
            raise LutError(f"{where}: the dc plot at vsb {vsb:g} holds {0 if gate is None else gate.size} points, "
                           f"not {int(np.prod(shape))}")
        gate, drain = gate.reshape(shape), drain.reshape(shape)
        if vds is None:
            check_axis(gate[:, 0], axes["vgs"], "VGS", where)
            check_axis(drain[0, :], axes["vds"], "VDS", where)
        else:
            check_axis(gate, axes["vgs"], "VGS", where)
            check_axis(drain, np.full(shape, vds), "VDS", where)
        values = {}
        for device in session.devices:
            raw = {name: operating_vector(plot, device, name).reshape(shape) for name in OPERATING}
            for quantity, value in quantities(raw).items():
                values[device, quantity] = value
        lines.append(values)

    points = []
    plots = read_raw(folder / "noise.raw") if session.noise else []
    if len(plots) != len(session.noise):
        raise LutError(f"{where}: ngspice wrote {len(plots)} noise plots, not {len(session.noise)}")
    for point, plot in zip(session.noise, plots):
        vectors = plot["vectors"]
        frequency = vectors.get("frequency")
        if frequency is None or not np.allclose(frequency.real, grid.NOISE_FREQUENCIES, rtol=1e-9):
            raise LutError(f"{where}: the noise plot at {point} is not at {grid.NOISE_FREQUENCIES} Hz")
        values = {}
        for device in session.devices:
            total = vectors.get(f"onoise.{device.model}")
            flicker = vectors.get(f"onoise.{device.model}.1overf")
            if total is None or flicker is None:
                raise LutError(f"{where}: no noise of {device.name} at {point}")
            # densities through the 1 Ohm sense, in A/sqrt(Hz)
            total, flicker = total.real ** 2, flicker.real ** 2
            thermal = total[1] - flicker[1]
            with np.errstate(divide="ignore", invalid="ignore"):
                exponent = np.log(flicker[0] / flicker[1]) / np.log(frequency[1].real / frequency[0].real)
            at_one_hertz = flicker[0] * frequency[0].real ** exponent if np.isfinite(exponent) else flicker[0]
            values[device, "noise_thermal"] = thermal
            values[device, "noise_flicker"] = at_one_hertz
            values[device, "flicker_exponent"] = exponent
        points.append(values)

    for raw in ("dc.raw", "noise.raw"):
        (folder / raw).unlink(missing_ok=True)
    return lines, points, elapsed


# FULL TABLES

def devices_of(kind):
    widths, lengths = grid.KINDS[kind]
    return tuple(Device(kind, wf, l, index) for index, (wf, l) in
                 enumerate(((wf, l) for wf in widths for l in lengths), start=1))


def table_session(kind, process, temp):
    axes, noise = grid.axes(), grid.noise_axes()
    dc = tuple((float(temp), float(vsb), None) for vsb in axes["vsb"])
    points = tuple((float(temp), float(vsb), float(vds), float(vgs))
                   for vsb in noise["vsb"] for vds in noise["vds"] for vgs in noise["vgs"])
    return Session(devices_of(kind), process, (float(temp),), dc, points)


def sweep_table(kind, process, temp, folder):
    """The arrays of one kind at one corner, shaped (width, length, vsb, vgs, vds)."""
    widths, lengths = (np.array(values, dtype=float) for values in grid.KINDS[kind])
    axes, noise = grid.axes(), grid.noise_axes()
    session = table_session(kind, process, temp)
    lines, points, elapsed = run(session, folder, f"roctane lut {kind} {process} {temp:g} C")

    arrays = {}
    shape = (widths.size, lengths.size, axes["vsb"].size, axes["vgs"].size, axes["vds"].size)
    for quantity in grid.QUANTITIES:
        array = np.empty(shape)
        for device in session.devices:
            w, l = list(widths).index(device.wf), list(lengths).index(device.l)
            for v, values in enumerate(lines):
                array[w, l, v] = values[device, quantity]
        arrays[quantity] = array.astype(np.float32)
    shape = (widths.size, lengths.size, noise["vsb"].size, noise["vgs"].size, noise["vds"].size)
    for quantity in grid.NOISE:
        array = np.empty(shape)
        for (_, vsb, vds, vgs), values in zip(session.noise, points):
            index = (list(noise["vsb"]).index(vsb), int(np.argmin(abs(noise["vgs"] - vgs))),
                     list(noise["vds"]).index(vds))
            for device in session.devices:
                w, l = list(widths).index(device.wf), list(lengths).index(device.l)
                array[(w, l) + index] = values[device, quantity]
        arrays[quantity] = array
    for quantity, array in arrays.items():
        if not np.all(np.isfinite(array)):
            raise LutError(f"{folder}: {quantity} of {kind} at {process}, {temp:g} C holds values that are not finite")
    return arrays, elapsed


# STAMP

def kit_folder():
    return kit_file("sky130.lib.spice").parent


def stamp(kind):
    """Hashes of what decides one kind's tables: its grid, the sweep code and the kit's model files
    (path, size and modification time)."""
    code = hashlib.sha256()
    for name in SOURCES:
        code.update((Path(__file__).parent / name).read_bytes())
    kit = hashlib.sha256()
    folder = kit_folder()
    for path in sorted(folder.rglob("*")):
        if path.is_file():
            status = path.stat()
            kit.update(f"{path} {status.st_size} {status.st_mtime_ns}\n".encode())
    return {"grid": hashlib.sha256(grid.definition(kind).encode()).hexdigest()[:16],
            "code": code.hexdigest()[:16], "kit": kit.hexdigest()[:16]}


def stamp_of(path):
    """The stamp a table file carries, or None when it has none or cannot be read."""
    try:
        with np.load(path, allow_pickle=False) as data:
            return json.loads(str(data["stamp"]))
    except (OSError, ValueError, KeyError, EOFError):
        return None


def table_axes(kind):
    widths, lengths = (np.array(values, dtype=float) for values in grid.KINDS[kind])
    axes, noise = grid.axes(), grid.noise_axes()
    return {"widths": widths, "lengths": lengths, "vsb": axes["vsb"], "vgs": axes["vgs"], "vds": axes["vds"],
            "noise_vsb": noise["vsb"], "noise_vgs": noise["vgs"], "noise_vds": noise["vds"]}


def write_table(path, kind, process, temp, axes, arrays, current):
    """One table file, written whole or not at all."""
    content = {"kind": np.array(kind), "process": np.array(process), "temp": np.array(float(temp)),
               "stamp": np.array(json.dumps(current, sort_keys=True))}
    content.update({name: np.asarray(values, dtype=float) for name, values in axes.items()})
    content.update(arrays)
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(handle, **content)
    os.replace(partial, path)


def build(out, jobs, log=print):
    """Sweep every table whose file is missing or stale; return the files written."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    todo = []
    for kind in grid.KINDS:
        current = stamp(kind)
        for process, temp in grid.CORNERS:
            path = out / grid.file_name(kind, process, temp)
            if stamp_of(path) != current:
                todo.append((kind, process, temp, path, current))
    if not todo:
        log(f"every table in {out} matches its stamp (grid, sweep code, kit), so nothing was swept")
        return []

    log(f"sweeping {len(todo)} of {len(grid.KINDS) * len(grid.CORNERS)} tables with {jobs} ngspice sessions at a time")
    started = time.monotonic()

    def one(item):
        kind, process, temp, path, current = item
        folder = out / "runs" / path.stem
        arrays, elapsed = sweep_table(kind, process, temp, folder)
        write_table(path, kind, process, temp, table_axes(kind), arrays, current)
        log(f"  {path} ({elapsed:.1f} s in ngspice)")
        return path

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        written = list(pool.map(one, todo))
    size = sum(path.stat().st_size for path in written)
    log(f"swept {len(written)} tables in {time.monotonic() - started:.1f} s, {size / 1e6:.1f} MB")
    return written
