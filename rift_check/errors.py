class CheckError(Exception):
    """Input that a deck cannot judge: a missing or garbled file, an unknown name or an unmapped device."""
