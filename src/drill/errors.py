"""One exception type for every user-facing failure: the CLI prints it as one line."""


class DrillError(Exception):
    """Bad input or a failed tool run; str() is the one-line message shown to the user."""
