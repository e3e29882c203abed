"""Cherm behavioural model and measurement code."""
