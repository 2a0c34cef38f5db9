"""ESCRA: layout primitives for IHP SG13G2's 3.3 V devices, built from the kit's SG13_dev PCells."""
