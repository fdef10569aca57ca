"""Namtick measurement and model helpers."""
