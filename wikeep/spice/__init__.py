"""ngspice decks, runs and waveforms for the benches and the characteriser."""

from .run import Run, SimulationError, kit_header, read_table, simulate, subckt_ports

__all__ = ["Run", "SimulationError", "kit_header", "read_table", "simulate", "subckt_ports"]
