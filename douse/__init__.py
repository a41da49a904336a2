"""Douse: switched-capacitor delta-sigma modulators, from specification to layout on SKY130."""
