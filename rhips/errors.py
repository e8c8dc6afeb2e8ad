"""Errors that the tool reports."""


class RhipsError(Exception):
    """A failure with a message that names the file, run or field at fault."""
