"""Ensettle: metastability and timing of ASAP7 sequential cells, measured with ngspice."""
__version__ = "0.1.0"
