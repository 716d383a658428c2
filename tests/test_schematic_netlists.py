import os
import re
from pathlib import Path

import pytest

from conftest import LVS_FORM, xschem_netlist

ROOT = Path(__file__).resolve().parents[1]
REFERENCES = Path(__file__).parent / "cases" / "netlists"

# terminals a device of each kind has before its value or model
TERMINALS = {"B": 2, "C": 2, "D": 2, "E": 4, "F": 2, "G": 4, "H": 2, "I": 2, "L": 2, "M": 4, "Q": 3, "R": 2, "V": 2}
PROBE = re.compile(r"\bv\(\s*([^(),\s]+)(?:\s*,\s*([^(),\s]+))?\s*\)", re.I)


class UnreadableNetlist(ValueError):
    pass


def _logical_lines(text):
    """(line number, text) of every line that is not blank, with its continuation lines joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise UnreadableNetlist(f"line {number}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))
    return lines


def _words(text, where):
    """Split on blanks outside quotes and braces."""
    words, word, closing = [], "", []
    for char in text:
        if closing and char == closing[-1]:
            closing.pop()
        elif char in "'\"" and not (closing and closing[-1] in "'\""):
            closing.append(char)
        elif char == "{" and not (closing and closing[-1] in "'\""):
            closing.append("}")
        elif char.isspace() and not closing:
            if word:
                words.append(word)
            word = ""
            continue
        word += char
    if closing:
        raise UnreadableNetlist(f"{where}: unbalanced quote or brace")
    return words + [word] * bool(word)


def _device(line, where):
    name = line.split()[0]
    kind = name[0].upper()
    if kind == "X":
        words = _words(line, where)
        first = next((i for i, word in enumerate(words) if "=" in word), len(words))
        if first < 3:
            raise UnreadableNetlist(f"{where}: subcircuit instance {name} has no terminals or no subcircuit name")
        parameters = {}
        for word in words[first:]:
            key, equal, value = word.partition("=")
            if not equal or not key or not value:
                raise UnreadableNetlist(f"{where}: cannot read the parameter {word!r} of {name}")
            parameters[key.lower()] = value
        return name, words[first - 1], tuple(words[1:first - 1]), parameters
    if kind not in TERMINALS:
        raise UnreadableNetlist(f"{where}: cannot read {line!r}")
    words = line.split(None, TERMINALS[kind] + 1)
    if len(words) < TERMINALS[kind] + 2:
        raise UnreadableNetlist(f"{where}: {name} needs {TERMINALS[kind]} terminals and a value")
    return name, kind, tuple(words[1:-1]), {"value": " ".join(words[-1].split())}


def read_netlist(text):
    """Devices, ports and statements of each scope ("" for the top level) of a SPICE netlist."""
    scopes = {"": {"ports": (), "devices": {}}}
    statements, scope, in_control = [], "", False
    for number, line in _logical_lines(text):
        where = f"line {number}"
        word = line.split()[0].lower()
        if in_control:
            statements.append(" ".join(line.split()))
            in_control = word != ".endc"
        elif line.startswith("*"):
            continue
        elif word == ".subckt":
            words = line.split()
            if scope or len(words) < 2:
                raise UnreadableNetlist(f"{where}: cannot open {line!r}")
            scope = words[1]
            scopes[scope] = {"ports": tuple(words[2:]), "devices": {}}
        elif word == ".ends":
            if not scope:
                raise UnreadableNetlist(f"{where}: .ends outside a .subckt")
            scope = ""
        elif word == ".end":
            continue
        elif word == ".control":
            statements.append(".control")
            in_control = True
        elif word in (".lib", ".include", ".inc"):
            words = line.split()
            statements.append(" ".join([word, os.path.basename(words[1].strip("'\"")) if len(words) > 1 else "", *words[2:]]))
        elif word.startswith("."):
            statements.append(" ".join(line.split()))
        elif line[0].isalpha():
            name, model, nets, parameters = _device(line, where)
            devices = scopes[scope]["devices"]
            if name in devices:
                raise UnreadableNetlist(f"{where}: {name} appears twice")
            devices[name] = (model, nets, parameters)
        else:
            raise UnreadableNetlist(f"{where}: cannot read {line!r}")
    if scope:
        raise UnreadableNetlist(f".subckt {scope} has no .ends")
    if in_control:
        raise UnreadableNetlist(".control has no .endc")
    if not any(body["devices"] for body in scopes.values()):
        raise UnreadableNetlist("the netlist holds no devices")
    return scopes, statements


def _probed(scopes, statements):
    """Nets that the deck reads by name in v() of its statements and expressions, by scope."""
    texts = list(statements)
    for body in scopes.values():
        texts += [" ".join(parameters.values()) for _, _, parameters in body["devices"].values()]
    probed = {scope: set() for scope in scopes}
    for text in texts:
        for match in PROBE.finditer(text):
            for net in filter(None, match.groups()):
                *path, leaf = net.split(".")
                scope = ""
                for instance in path:
                    found = [model for name, (model, _, _) in scopes[scope]["devices"].items() if name.lower() == instance.lower()]
                    if not found or found[0] not in scopes:
                        break
                    scope = found[0]
                else:
                    probed[scope].add(leaf)
    return probed


def same_circuit(old_text, new_text, sized=()):
    """Every way in which the new netlist is not the old circuit with its internal nets renamed; the
    transistor parameters named in sized (written by roctane apply) are left out."""
    old, old_statements = read_netlist(old_text)
    new, new_statements = read_netlist(new_text)
    differences = []
    for scope in sorted(set(old) ^ set(new)):
        differences.append(f".subckt {scope} is in the {'old' if scope in old else 'new'} netlist only")
    old_probed = _probed(old, old_statements)
    for scope in sorted(set(old) & set(new)):
        label = f".subckt {scope}" if scope else "top level"
        before, after = old[scope], new[scope]
        if before["ports"] != after["ports"]:
            differences.append(f"{label}: ports {' '.join(after['ports'])}, were {' '.join(before['ports'])}")
        # ports, ground and the nets the deck reads by name keep their names
        fixed = set(before["ports"]) | set(after["ports"]) | {"0"} | old_probed[scope]
        for name in sorted(set(before["devices"]) ^ set(after["devices"])):
            differences.append(f"{label}: {name} is {'missing' if name in before['devices'] else 'added'}")
        forward, backward = {}, {}
        for name in sorted(set(before["devices"]) & set(after["devices"])):
            old_model, old_nets, old_parameters = before["devices"][name]
            new_model, new_nets, new_parameters = after["devices"][name]
            if new_model != old_model:
                differences.append(f"{label}: {name} is a {new_model}, was a {old_model}")
            for key in sorted(set(old_parameters) | set(new_parameters)):
                if key in sized and "fet" in new_model and (key in old_parameters) == (key in new_parameters):
                    continue
                if old_parameters.get(key) != new_parameters.get(key):
                    differences.append(f"{label}: {name} {key} = {new_parameters.get(key)}, was {old_parameters.get(key)}")
            if len(new_nets) != len(old_nets):
                differences.append(f"{label}: {name} has {len(new_nets)} terminals, had {len(old_nets)}")
                continue
            for terminal, (was, net) in enumerate(zip(old_nets, new_nets), 1):
                at = f"{label}: {name} terminal {terminal}"
                if was in fixed or net in fixed:
                    if net != was:
                        differences.append(f"{at} is on {net}, was on {was}")
                elif forward.setdefault(net, was) != was:
                    differences.append(f"{at}: new net {net} joins the old nets {forward[net]} and {was}")
                elif backward.setdefault(was, net) != net:
                    differences.append(f"{at}: old net {was} is split into the new nets {backward[was]} and {net}")
    if new_statements != old_statements:
        changed = [line for line in new_statements if line not in old_statements]
        lost = [line for line in old_statements if line not in new_statements]
        differences.append(f"statements differ (new: {changed or 'order only'}; lost: {lost})")
    return differences


# DRAWINGS AGAINST THEIR REFERENCES

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    return {
        "ota_fc_lvs": xschem_netlist(folder, "ota_fc.spice", "xschem/ota_fc.sch", LVS_FORM).read_text(),
        "ota_dc": xschem_netlist(folder, "ota_dc.spice", "xschem/tb/ota_dc.sch").read_text(),
    }


@pytest.mark.parametrize("name", ["ota_fc_lvs", "ota_dc"])
def test_drawing_is_the_reference_circuit(netlists, name):
    # the transistor sizes are roctane apply's (tests/test_gmid_size.py holds them against the report)
    assert same_circuit((REFERENCES / f"{name}.spice").read_text(), netlists[name], sized=("w", "l", "nf")) == []


def test_sizes_left_out_only_where_asked():
    resized = CELL.replace("XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=4.25", "XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 L=2 W=8")
    assert same_circuit(CELL, resized, sized=("w", "l", "nf")) == []
    assert ".subckt pair: XM1 l = 2, was 1" in same_circuit(CELL, resized)


def test_bench_reference_holds_the_cell_body():
    scopes, _ = read_netlist((REFERENCES / "ota_dc.spice").read_text())
    cell, _ = read_netlist((REFERENCES / "ota_fc_lvs.spice").read_text())
    assert set(scopes) == {"", "ota_fc"}
    assert set(scopes["ota_fc"]["devices"]) == set(cell["ota_fc"]["devices"])
    assert len(cell["ota_fc"]["devices"]) == 41


# THE COMPARISON ITSELF

CELL = """\
* pair
.subckt pair inp inn out vdd vss
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=4.25 nf=2 m=1
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 L=1 W=4.25 nf=2 m=1
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM4 out d1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM5 tail bias vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
.ends
"""

BENCH = """\
* bench
x1 inp inn out vdd 0 pair
VDD vdd 0 {vdd}
VIN inp 0 dc 0.9 ac 1
EINN inn 0 inp 0 1
BPROBE sense 0 V = v(x1.tail)+v(out) m=1
CL sense 0 1p m=1
.param vdd=1.8
.control
op
print v(out)
.endc
""" + CELL.replace("* pair\n", "").replace("XM5 tail bias", "XM5 tail vdd")


def edited(text, old, new, count=1):
    assert text.count(old) >= count, old
    return text.replace(old, new, count)


def test_internal_nets_renamed_pass():
    renamed = edited(edited(edited(CELL, "d1", "net1", 4), "tail", "net2", 3), "bias", "net3")
    assert same_circuit(CELL, renamed) == []


def test_whitespace_and_continuation_lines_do_not_count():
    joined = edited(CELL, "nf=1\n+ ad=", "nf=1   ad=")
    assert same_circuit(CELL, joined.replace(" L=4 W=2", "  L=4\tW=2")) == []


@pytest.mark.parametrize("change, message", [
    (("XM1 d1 inp tail", "XM1 tail inp d1"), "terminal 3"),
    (("XM2 out inn tail", "XM2 out bias tail"), "XM2 terminal 2"),
    (("XM2 out inn tail vss", "XM2 out inn d1 vss"), "joins the old nets"),
    (("XM4 out d1 vdd", "XM4 out d2 vdd"), "split into the new nets"),
    (("XM2 out inn tail vss sky130_fd_pr__nfet_01v8 L=1 W=4.25", "XM2 out inn tail vss sky130_fd_pr__nfet_01v8 L=1 W=4.26"),
     "XM2 w = 4.26, was 4.25"),
    (("XC1 out vss", "XC2 out vss"), "XC1 is missing"),
    ((".ends", "XC9 out vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1\n.ends"), "XC9 is added"),
    (("sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1\n+", "sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1\n+"), "XM3 is a sky130_fd_pr__pfet_01v8_lvt"),
    (("ad='int((nf+1)/2) * W/nf * 0.29' m=1\nXM4", "ad='int((nf+2)/2) * W/nf * 0.29' m=1\nXM4"), "XM3 ad ="),
])
def test_changed_cell_differs(change, message):
    differences = same_circuit(CELL, edited(CELL, *change))
    assert any(message in line for line in differences), differences


def test_renamed_port_differs():
    renamed = CELL.replace(" inp ", " in_p ")
    assert renamed.count("in_p") == 2
    differences = same_circuit(CELL, renamed)
    assert ".subckt pair: ports in_p inn out vdd vss, were inp inn out vdd vss" in differences
    assert ".subckt pair: XM1 terminal 2 is on in_p, was on inp" in differences


def test_nets_merged_into_one_differ_in_either_order():
    merged = edited(CELL, "XM5 tail bias", "XM5 tail d1")
    assert same_circuit(CELL, merged)
    assert same_circuit(merged, CELL)


def test_port_swapped_with_internal_net_differs():
    assert same_circuit(CELL, edited(CELL, "XM2 out inn tail", "XM2 tail inn out"))


def test_bench_with_renamed_internal_nets_passes():
    assert same_circuit(BENCH, edited(edited(BENCH, "sense", "net7", 2), "d1", "net8", 4)) == []


@pytest.mark.parametrize("old, new, message", [
    ("VIN inp 0 dc 0.9 ac 1", "VIN inp 0 dc 0.9 ac 2", "VIN value = dc 0.9 ac 2"),
    ("EINN inn 0 inp 0 1", "EINN inn 0 0 inp 1", "EINN terminal 3 is on 0, was on inp"),
    ("V = v(x1.tail)+v(out)", "V = v(x1.tail)-v(out)", "BPROBE value"),
    ("print v(out)", "print v(inp)", "statements differ"),
    (".param vdd=1.8", ".param vdd=1.9", "statements differ"),
])
def test_changed_bench_differs(old, new, message):
    differences = same_circuit(BENCH, edited(BENCH, old, new))
    assert any(message in line for line in differences), differences


def test_nets_the_bench_reads_keep_their_names():
    renamed = edited(edited(BENCH, "sense", "probe", 2), "x1 inp inn out", "x1 inp inn outx")
    differences = same_circuit(BENCH, renamed)
    assert any("x1 terminal 3 is on outx, was on out" in line for line in differences), differences
    assert not any("sense" in line for line in differences), differences
    inner = BENCH
    for old, new in (("XM1 d1 inp tail", "XM1 d1 inp tailx"), ("XM2 out inn tail", "XM2 out inn tailx"), ("XM5 tail", "XM5 tailx")):
        inner = edited(inner, old, new)
    differences = same_circuit(BENCH, inner)
    assert ".subckt pair: XM5 terminal 1 is on tailx, was on tail" in differences


@pytest.mark.parametrize("text, message", [
    ("", "holds no devices"),
    ("* only a title\n.end\n", "holds no devices"),
    (CELL.replace("XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=4.25 nf=2 m=1", "XM1 L=1 W=4.25"), "XM1 has no terminals"),
    (CELL.replace("XC1 out vss", "%C1 out vss"), "line 9: cannot read"),
    (CELL.replace("XM5 tail bias vss vss", "ZM5 tail bias vss vss"), "line 8: cannot read"),
    (CELL.replace("W/nf * 0.29' m=1\nXM4", "W/nf * 0.29 m=1\nXM4"), "unbalanced quote"),
    (CELL.replace(".ends\n", ""), "has no .ends"),
    (CELL.replace("XM2 out", "XM1 out"), "XM1 appears twice"),
    ("R1 a\n", "R1 needs 2 terminals"),
    ("+ W=1\nR1 a b 1k\n", "nothing to continue"),
])
def test_garbled_netlist_refused(text, message):
    with pytest.raises(UnreadableNetlist, match=re.escape(message)):
        same_circuit(CELL, text)
    with pytest.raises(UnreadableNetlist, match=re.escape(message)):
        same_circuit(text, CELL)
