"""Measurement, noise estimate and trim code for the golnt RF front end."""
