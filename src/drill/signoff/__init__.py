"""Sign-off: one flow for every cell, and the one list of figures not yet met."""
