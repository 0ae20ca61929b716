"""Measurement code of the durable-vref reference."""
