"""Errors of obelisk-gauge."""

import sys


class GaugeError(Exception):
    """A refused input or a failed step, with a message for the user."""


def exit_status(action, *args):
    """Run action(*args) for a command line; print a GaugeError and return 1, else 0."""
    try:
        action(*args)
    except GaugeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
