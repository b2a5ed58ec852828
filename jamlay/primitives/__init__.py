"""The layout primitives: each checks its sizes, then draws a cell and writes its subcircuit."""
