"""nemtrim measurement and model code."""
