from desta.block.base import Block, DesignError, Instance, read_design
from desta.block.ftvco import FtVco

BLOCKS = {cls.name: cls for cls in (FtVco,)}

__all__ = ["BLOCKS", "Block", "DesignError", "FtVco", "Instance", "read_design"]
