# ---------------------------------------------------------------------------
# hydrant : analog multiplexer switch sizing on SKY130
# ---------------------------------------------------------------------------

__version__ = "0.1.0"


class HydrantError(Exception):
    """An input or tool problem that ends a command with a non-zero exit."""
