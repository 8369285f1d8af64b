"""DESTA: typed layout primitives and blocks for the IHP SG13G2 PDK."""

__version__ = "0.1.0"
