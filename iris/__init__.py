"""iris-ladder: pin capacitance and RC long-chain load models for ASAP7 sequential cells."""


class IrisError(Exception):
    """A stage stopped on bad input or a failed run."""
