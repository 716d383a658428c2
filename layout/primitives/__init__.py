from layout.primitives.component import Component, Port
from layout.primitives.current_mirror import current_mirror
from layout.primitives.diff_pair import diff_pair
from layout.primitives.guard_ring import guard_ring, ring_around
from layout.primitives.mim_cap import mim_cap
from layout.primitives.mosfet import mosfet
from layout.primitives.routing import l_wire, label, place_via_stack, via_stack, wire

__all__ = [
    "Component",
    "Port",
    "current_mirror",
    "diff_pair",
    "guard_ring",
    "l_wire",
    "label",
    "mim_cap",
    "mosfet",
    "place_via_stack",
    "ring_around",
    "via_stack",
    "wire",
]
