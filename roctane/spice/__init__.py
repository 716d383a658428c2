from .run import SpiceError, at_corner, corner_header, figures, run_deck, strip_models

__all__ = ["SpiceError", "at_corner", "corner_header", "figures", "run_deck", "strip_models"]
