"""Measurement code of the Sharloop benches: code extraction, the endpoint fit, the FFT (later)."""
