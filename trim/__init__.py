"""Production trim: two codes read through the test-inject input give the slope and start trim words."""

from .procedure import TrimError, Words, solve

__all__ = ["TrimError", "Words", "solve"]
