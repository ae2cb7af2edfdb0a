"""Logic style generators."""
