"""Sharne's measurements and loop equations: product code that the benches and the model call."""
