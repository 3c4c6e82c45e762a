"""Measurement code of the Siacor converter."""
