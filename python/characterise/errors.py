class CharacterisationError(Exception):
    """A case that did not run, or a figure that is missing, garbled or out of place."""
