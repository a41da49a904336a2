"""Benches that signoff runs as commands, one corner at a time."""
