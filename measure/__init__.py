"""Ingmix spectrum measurement."""
