"""warmvt: sky130 hd cells characterised near and below threshold"""

__version__ = "0.1.0"
