"""Python model of the readout."""
