class MeasureError(Exception):
    """Raised when a simulator output or a measured signal cannot give a figure."""
