"""Measurement, stimulus and bench code of the rioneuron IP."""
