"""Step two: block specifications of a modulator target."""
