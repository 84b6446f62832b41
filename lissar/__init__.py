"""lissar measurement and bench code."""
