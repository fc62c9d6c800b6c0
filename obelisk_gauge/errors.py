"""Errors of obelisk-gauge."""


class GaugeError(Exception):
    """A refused input or a failed step, with a message for the user."""
