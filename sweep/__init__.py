"""Transistor-level state sweep."""
