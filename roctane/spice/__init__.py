from .run import SpiceError, corner_header, figures, run_deck, strip_models

__all__ = ["SpiceError", "corner_header", "figures", "run_deck", "strip_models"]
