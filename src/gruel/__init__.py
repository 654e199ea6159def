"""gruel: Guard-Ring and Unit-Element Library, an array compiler for SKY130 at a 1.2 V supply."""

__version__ = "0.1.0"
