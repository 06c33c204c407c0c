"""Measurements made on Odepix simulation output."""
