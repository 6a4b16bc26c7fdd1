"""mimquad measurement code."""


class RecordError(Exception):
    """A simulation record that cannot be measured."""
