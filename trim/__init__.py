"""Trim procedure of the KUSMO reference."""
