"""Shared code of the hopvine-strobe benches and model."""
