"""caplux layout, one cell a file, drawn with klayout.db."""
