"""Testbenches, one module each, run by signoff and by the sizing loop."""
