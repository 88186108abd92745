"""Bench and measurement code of the Plux data slice."""
