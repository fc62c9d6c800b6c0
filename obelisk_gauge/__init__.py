"""obelisk-gauge: CBCM capacitance monitor tool."""

__version__ = "0.1.0"
