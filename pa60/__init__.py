"""pa60 measurement code: large-signal figures, the bias steady state and the trim search."""
