"""Design equations of the comparator, one module per topic."""
