"""saptrim-tripler measurement code."""
