"""ESTRA measurement code."""
