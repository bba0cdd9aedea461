class MeasureError(Exception):
    """Input that no figure can be taken from. The message names the file and the fault."""
