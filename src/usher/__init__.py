"""usher: abutment, connection and abstract checks of a standard-cell library."""
