"""sievetrimref error-and-noise model (sievetrimref_model.py)."""
