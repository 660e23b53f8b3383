"""Edge-by-edge model of the okapi-quad clock loop."""
