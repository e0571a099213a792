"""elltank: LC tank, VCO and LDO sizing for IHP SG13G2."""

__version__ = "0.1.0"
