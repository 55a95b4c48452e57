"""loctapline receiver slice: benches, measurements and fits."""
