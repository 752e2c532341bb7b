"""studies: one-off studies and own checks of ramix, outside the product package and CI."""
