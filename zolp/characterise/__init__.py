# ------------------------------------------------------------------------------
# __init__.py  NLDM characterisation of the zolp cells with ngspice
# ------------------------------------------------------------------------------


class CharacteriseError(RuntimeError):
    """A run that failed or could not be read; it stops the build."""
