"""Error model of the calibrated channel input resistance."""
