"""Corbit production software: the trim-code pick and its helpers."""
