"""SKY130 thick-oxide layout primitives."""

__version__ = "0.1.0"
