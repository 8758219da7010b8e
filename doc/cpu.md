# Run cost (filled from the whole run)
