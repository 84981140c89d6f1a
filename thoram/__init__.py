"""thoram: sizing, layout and sign-off of a 6T SRAM bit cell on SKY130."""

class ThoramError(Exception):
    """A clear, user-facing error: bad input, a missing file or a failed run."""
