"""Layout primitives and a transimpedance amplifier for the IHP SG13G2 3.3 V devices."""

__version__ = "0.1.0"
