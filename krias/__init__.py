"""KRIAS regulator: production trim and its measurements."""
