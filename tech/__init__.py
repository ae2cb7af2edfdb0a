"""Library technology."""
