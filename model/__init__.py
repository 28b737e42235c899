"""Python model of the PATCH clamp, with its parameters taken from block runs at the same corner."""
