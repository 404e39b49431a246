"""Monodel: sizing of digitally controlled ring oscillators."""

__version__ = "0.1.0"
