"""tessel-count cell library tools."""
