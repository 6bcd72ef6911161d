"""The one error type of the balun tool: a clear message, a non-zero exit."""


class BalunError(Exception):
    """A missing or wrong input (kit, geometry, Touchstone file) or a model that cannot be built."""
