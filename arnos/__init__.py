"""Sizing, drawing and sign-off of SAR ADC comparators on the SKY130 5 V devices."""

__version__ = "0.1.0"
