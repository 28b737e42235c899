"""Figures of the PATCH benches that ngspice cannot compute by itself."""
