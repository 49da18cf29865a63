"""Hyatherm: sky130 layout primitives and the nanowatt temperature sensor."""


class BuildError(Exception):
    """A build step that cannot go on; its text is one line for the user."""
