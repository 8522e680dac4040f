# Generator errors


class UnfoldError(Exception):
    """An error that the command line reports as one message, with no traceback."""
