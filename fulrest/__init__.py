"""Fulrest measurement and production-trim code."""
