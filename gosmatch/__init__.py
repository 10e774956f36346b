"""SKY130 layout primitives and ternary CAM blocks"""

__version__ = "0.1.0"
