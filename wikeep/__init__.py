"""Domino cells for IHP SG13G2."""
