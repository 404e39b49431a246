"""Readers of the benches' output."""
