"""Edits of parsed JSON files for refused-input cases."""


def setter(path, value):
    """Return an edit that sets the key at path, a tuple of keys, to value."""
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        data[last] = value
    return change
