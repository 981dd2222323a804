"""Characterization of the rift12t cells into Liberty (python -m rift.char.run)."""
