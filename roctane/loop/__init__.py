"""Behavioural loop of switched-capacitor delta-sigma modulators."""
