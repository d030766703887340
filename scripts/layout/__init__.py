"""Generators for SKRIL cell layouts, drawn with klayout.db."""
