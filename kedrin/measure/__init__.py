"""Product measurements."""
