class BalunError(Exception):
    """A missing or wrong input (kit, geometry, Touchstone file) or a model that cannot be built."""
