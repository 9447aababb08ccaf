"""make ripple: the routed aggressor at transistor level on LASVOR's rail."""
