"""Sizing tool for switched-capacitor delta-sigma modulators on SKY130."""
