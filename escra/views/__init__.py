"""ESCRA's views of a cell: the xschem schematic and symbol (xschem.py)."""
