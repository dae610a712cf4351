"""Cell generators, one module for each cell family."""
