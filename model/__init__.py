"""Mulvane's model and measurement code (product code, with tests in tests/)."""
