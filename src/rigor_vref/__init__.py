"""Production trim and bench measurements of the rigor-vref bandgap macro."""
