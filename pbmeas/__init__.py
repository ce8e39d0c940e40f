"""Measurements for the pocketbuffer testbenches."""
