"""Clevo optical-receiver front end: design and measurement scripts."""
