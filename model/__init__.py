"""LASVOR's error-and-noise model (LASVOR architecture, sections 1, 2, 5 and 7)."""
