import re

from layout.primitives.component import cached, to_nm, um_text
from layout.primitives.mosfet import BREAK, SOURCE, check_device, draw_row, unit_row


def spread(counts):
    """Interleaves devices so that each is spread evenly along the sequence."""
    placed = {device: 0 for device in counts}
    sequence = []
    for _ in range(sum(counts.values())):
        device = min((d for d in counts if placed[d] < counts[d]), key=lambda d: ((placed[d] + 0.5) / counts[d], list(counts).index(d)))
        placed[device] += 1
        sequence.append(device)
    return sequence


def current_mirror(layout, kind, l, finger_w, fingers, dummies=True, islands=False, extend=(0.0, 0.0)):
    """Interdigitated mirror of devices of one kind and l, with a shared source and a
    common gate. fingers gives the finger count of each device, e.g. {"ref": 2, "out": 4};
    each finger is finger_w wide.

    Fingers pair up around their drains and the pairs are spread symmetrically about the
    centre. A device with an odd count takes one end of the row, so at most two may have
    one; with islands, the odd fingers of any further devices go into short diffusion
    islands of their own, placed alternately left and right of the main one. extend (left,
    right in um) runs every strap on past the row. Ports: g (met1, above the row), s (met1,
    below), d_<device> (met2).
    """
    if len(fingers) < 2:
        raise ValueError("a mirror needs at least two devices")
    for device, count in fingers.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", device):
            raise ValueError(f"device name {device!r} must be lower case letters, digits and _")
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"device {device} has {count!r} fingers; give a whole number, at least 1")
    finger, l_nm = check_device(kind, finger_w, l, 1)
    extend_nm = tuple(to_nm(value, "strap extension") for value in extend)
    if min(extend_nm) < 0:
        raise ValueError(f"strap extension {extend} um must not be negative")
    odd = [device for device, count in fingers.items() if count % 2]
    if len(odd) > 2 and not islands:
        raise ValueError(f"devices {', '.join(odd)} have odd finger counts; a shared-source row has room for two, one at each end")
    ends = (odd + [None, None])[:2]
    units = {device: (count - (device in odd)) // 2 for device, count in fingers.items()}
    half = spread({device: units[device] // 2 for device in fingers if units[device] >= 2})
    middle = [device for device in fingers if units[device] % 2]
    gates, regions = unit_row(half + middle + half[::-1], lambda device: "g", tuple(ends), False)

    # ISLANDS
    # two odd fingers face each other across a shared source, a last one stands alone
    extra = odd[2:]
    left = []
    for k in range(0, len(extra), 2):
        group = extra[k:k + 2]
        if len(group) == 2:
            island = (["g", "g"], [f"d_{group[0]}", SOURCE, f"d_{group[1]}"])
        else:
            island = (["g"], [SOURCE, f"d_{group[0]}"])
        if (k // 2) % 2 == 0:
            left.append(island)
        else:
            gates, regions = gates + [BREAK] + island[0], regions + island[1]
    for island_gates, island_regions in left:
        gates, regions = island_gates + [BREAK] + gates, island_regions + regions
    if dummies:
        gates = [None] + gates + [None]
        regions = [regions[0]] + regions + [regions[-1]]

    counts = "_".join(f"{device}{count}" for device, count in fingers.items())
    name = f"cm_{kind}_wf{um_text(finger_w)}_l{um_text(l)}_{counts}{'_dum' if dummies else ''}"
    if any(extend_nm):
        name += f"_x{um_text(extend[0])}_{um_text(extend[1])}"

    def build(drawing, component):
        draw_row(drawing, component, kind, finger, l_nm, gates, regions, extend_nm)

    return cached(layout, name, build)
