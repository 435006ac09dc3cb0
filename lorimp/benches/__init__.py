"""Bench scripts of the transmitter rows."""
