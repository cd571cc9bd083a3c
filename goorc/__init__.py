class DesignError(Exception):
    """A design input that the tool refuses, with the reason."""
