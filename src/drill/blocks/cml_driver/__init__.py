"""5 Gb/s CML driver with two-tap de-emphasis (issue 12): parameters, netlists, benches."""
