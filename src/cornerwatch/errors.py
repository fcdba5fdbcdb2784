# Project errors


class CornerwatchError(Exception):
    """A stop with a message that names the file, cell or point at fault."""
