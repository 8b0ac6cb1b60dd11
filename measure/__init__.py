"""Measurements of Yucta's benches: words, line fits, ramp skew and gain, offset search."""
